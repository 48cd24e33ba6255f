# FLATTEN THE WRITTEN CHANNEL
# The channel is read back from its GDS and flattened, as the sign-off extraction does, so
# that both find the same wiring capacitance.
crashbackups stop
drc off
gds read build/layout/gotsam_channel.gds
load gotsam_channel
flatten gotsam_channel_flat
load gotsam_channel_flat
cellname delete gotsam_channel
cellname rename gotsam_channel_flat gotsam_channel

# EXTRACTION
file mkdir build/layout/extraction
cd build/layout/extraction
extract do local
extract no resistance
extract do aliases
extract all

# ONE DEVICE A FINGER, THEN PARALLEL FINGERS MERGED
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ../gotsam_channel.fingers.spice
ext2spice merge aggressive
ext2spice -o ../gotsam_channel.magic_merged.spice
quit -noprompt
