# Magic: LEF abstract of one cell from its GDS.
# Environment: CELL, GDS, LEF, SITE, and PORTS as a list of name, class and use.
set cell $::env(CELL)
gds read $::env(GDS)
load $cell
select top cell
box 0 0 0 0

# PORTS
set index 1
foreach {name class use} $::env(PORTS) {
    port $name index $index
    port $name class $class
    port $name use $use
    incr index
}

property LEFclass CORE
property LEFsite $::env(SITE)
property LEFsymmetry "X Y"
lef write $::env(LEF)
quit -noprompt
