# Capacitance-only extraction of the drawn core for simulation, with the
# fingers of each transistor merged into one device (M=), so that the
# whole-receiver benches evaluate 24 MOSFETs rather than one per finger.
drc off
crashbackups stop
gds read gyrelle_switch_bank.gds
load gyrelle_switch_bank
select top cell
expand
flatten flat
load flat
select top cell

extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o gyrelle_switch_bank.merged.spice
quit -noprompt
