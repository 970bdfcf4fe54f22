# ----------------------------------------------------------------------------
# lef.tcl : relay abstract from the built layout
# ----------------------------------------------------------------------------

set gds_file build/relay/relay.gds
set lef_file build/lef/relay.lef

gds read $gds_file
load relay
file mkdir [file dirname $lef_file]
lef write $lef_file -hide
quit -noprompt
