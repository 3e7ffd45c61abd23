# Wire RC of the kit technology (the kit platform's correlated values), used where it lies.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
