# rkz_lo: the flow's GDS extracted for LVS (Magic)
# env: RKZ_GDS. Writes rkz_lo.spice in the current folder.
gds readonly true
gds read $::env(RKZ_GDS)
load rkz_lo
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o rkz_lo.spice
quit -noprompt
