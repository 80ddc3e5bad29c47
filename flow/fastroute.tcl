#-------------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
#-------------------------------------------------------------------------------
# Metal2 keeps most of its tracks for the Via1 landings on the cells' pins, so
# long vertical runs go to Metal4. With Metal2 at 0.3 like the others, passing
# wires crossed the landings and detailed routing spent four passes on them.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
