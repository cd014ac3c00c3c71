# ------------------------------------------------------------------------------
# flow/fastroute.tcl    global routing layers and capacity
# ------------------------------------------------------------------------------
# Half of each layer's capacity is held back, twice the platform's share.
# The wider spread of the guides costs global routing little and saves more
# than that in detailed routing.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
