# Global routing layers of the logic

# Halve met1's capacity, so more of the horizontal wiring goes to met3 and
# the cells' met1 pin access keeps its tracks
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
