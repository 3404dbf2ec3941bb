# Global routing layers
#
# An adjustment of 0.3 keeps the global routes off the edge of each layer's
# capacity, which leaves the detailed router room on the cells' tracks.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
