# The kit platform's layer and via resistance and capacitance, read where it lies
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
