# Magic: the abstract view of ustpulse_tx from its GDS, with the macro's pins.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl GDS CELL LEF
set arguments [lrange $argv end-2 end]
lassign $arguments gds cell lef

gds readonly true
gds read $gds
load $cell
select top cell

# every labelled pin shape becomes a port, its use and direction from the net's role
set index 0
foreach {name use direction} {
    VDD POWER INOUT
    VSS GROUND INOUT
    OUT SIGNAL INOUT
    IBIAS SIGNAL INPUT
    BIAS_EN SIGNAL INPUT
    FIRE SIGNAL INPUT
    POL SIGNAL INPUT
    HOLD SIGNAL INPUT
    CODE0 SIGNAL INPUT
    CODE1 SIGNAL INPUT
    START SIGNAL INPUT
} {
    incr index
    if {[llength [port $name index]] == 0} {
        puts stderr "error: no port $name in $cell"
        quit -noprompt
    }
    port $name index $index
    port $name use [string tolower $use]
    port $name class [string tolower $direction]
}

lef write $lef -hide
quit -noprompt
