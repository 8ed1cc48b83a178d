# One block alone, named by CELL in the environment, for example
# CELL=taush_bias magic -dnull -noconsole -rcfile ... layout/cell.tcl

# The kit's standard cells keep their own layers when read read-only, before any cell of ours is made.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

source layout/$::env(CELL).tcl

# The block scripts use their own globals, so the name is read again from the environment.
set cell $::env(CELL)
load $cell
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC $why: [llength $boxes] ([lrange $boxes 0 5])"
}
file mkdir build/layout
gds write build/layout/$cell.gds
lef write build/layout/$cell.lef -hide
quit -noprompt
