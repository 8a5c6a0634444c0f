# Global routing layers

# With the platform's 5% adjustment and its tracks, the detailed router
# spent 20 iterations on one short at a pin. With 30% and the tracks on the
# cell grid it routes clean in two.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
