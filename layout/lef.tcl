# ----------------------------------------------------------------------------
# lef.tcl : relay abstract from the built layout
# ----------------------------------------------------------------------------

set gds_file build/relay/relay.gds
set lef_file build/lef/relay.lef

gds read $gds_file
load relay

# Magic's port command acts on a selected label and needs a box, which a
# batch run without a window has only after select top cell.
select top cell

# pin classes for the abstract and the digital views
foreach {pin class use} {VDD inout power VSS inout ground OUT output signal} {
    findlabel $pin
    select area label
    port class $class
    port use $use
}
file mkdir [file dirname $lef_file]
lef write $lef_file -hide
quit -noprompt
