*ng_script
* ngspice sets its compatibility flags from ngbehavior whenever it reads a file, so sourcing this script applies a
* change of ngbehavior made in a .control section without reading the netlist again
