# Global routing layers
#
# Metal2 carries every pin's via from Metal1, which the global router does
# not count: at an even adjustment it filled Metal2 and Metal3 to about 46%
# and the upper layers to 5%, and the detailed router met 6,000 shorts and
# spacing errors on Metal2. A larger cut there moves long wires up.

set_global_routing_layer_adjustment Metal2 0.45
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
