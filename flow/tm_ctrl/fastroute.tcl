#------------------------------------------------------------------------------
# fastroute.tcl  global routing layers and adjustment
#------------------------------------------------------------------------------

# The platform reserves 5% of each layer. With tracks on the cells' grid,
# reserving 30% spreads the global routes and the detailed router ends sooner.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
