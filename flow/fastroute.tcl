# fastroute.tcl: global routing's layers and capacity for sqc_logic (FASTROUTE_TCL, in place of
# the platform's). Capacity held back a layer: met1 half, met2 a third, met3 and up a fifth.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2
# Clocks from met3 up, signals from met1 up (the platform's layers).
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
