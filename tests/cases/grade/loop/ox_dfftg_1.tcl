# Bad input: a layout script that never ends (an empty loop: no command is called in it).
set drive 1
ox::begin ox_dfftg_1
while {1} {}
