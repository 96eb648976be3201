# pq_ctrl global routing layers

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# Keep half of met1 free. The cells' pins crowd it, and with the platform's 0.2 the detailed router
# spent most of the flow repairing met1 shorts.
set_global_routing_layer_adjustment met1 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
