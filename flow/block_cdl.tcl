# flow/block_cdl.tcl -- OpenROAD job: the block's CDL for the kit LVS, fill and decap cells included
# (ORFS's own 6_final.cdl leaves them out and the kit LVS then fails).
# usage: openroad -no_init -exit flow/block_cdl.tcl   env: OX_ODB, OX_MASTERS (CDL files), OX_OUT
read_db $::env(OX_ODB)
write_cdl -include_fillers -masters $::env(OX_MASTERS) $::env(OX_OUT)
