# Kradex global routing layers

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25

# Keep M2 and M3 free for pin access. At the kit's 25% the global router put most long
# horizontal runs on M2 among the cells' pins, and the detailed router's first pass left
# about 3,700 violations, mostly on M2. With these values the runs move to M4 and M5.
set_global_routing_layer_adjustment M2 0.80
set_global_routing_layer_adjustment M3 0.50

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
