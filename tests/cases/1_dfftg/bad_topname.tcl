# Bad input: a layout script that builds a cell under the wrong name.
set drive 1
ox::begin ox_wrong_name 26
