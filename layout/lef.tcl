# LEF abstract of a drawn cell, written by Magic from its GDS
# LEF_GDS, LEF_CELL, LEF_OUT and LEF_PORTS (name, class, use for every port) come from the
# environment. Magic only makes a PIN where the GDS carries a pin shape with its label, and the
# rest of the cell becomes obstruction. On any fault no LEF is written.
gds readonly true
gds read $env(LEF_GDS)
if {[lsearch -exact [cellname list allcells] $env(LEF_CELL)] < 0} {
    puts stderr "lef.tcl: no cell $env(LEF_CELL) in $env(LEF_GDS)"
    quit -noprompt
}
load $env(LEF_CELL)
select top cell

# direction and use of every port
set named {}
foreach {name class use} $env(LEF_PORTS) {
    if {[catch {port $name class $class; port $name use $use}] || [port $name use] ne $use} {
        puts stderr "lef.tcl: $env(LEF_CELL) has no port $name"
        quit -noprompt
    }
    lappend named $name
}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    if {[lsearch -exact $named [port $index name]] < 0} {
        puts stderr "lef.tcl: port [port $index name] has no direction in LEF_PORTS"
        quit -noprompt
    }
}

lef write $env(LEF_OUT) -hide
quit -noprompt
