# LAYER CAPACITY
# The controller's dense select and product cells left thousands of met1 shorts for the detailed
# router with the platform's 20 % reduction on every layer, so met1 and met2 keep less of their
# capacity for global routes and the upper layers take more of them.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
