# Global routing layers of the aramdll logic
# Reserve 40% of every layer, against the platform's 20%, so that detailed
# routing starts from a spread-out guide. With 20% it began with 8,000
# violations and took 37 core-minutes to clear them.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.4
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
