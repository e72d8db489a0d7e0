# Global routing holds back 30% of each layer, against the platform's 5%; with
# the tracks on the cells' grid, pin access and detailed routing took under half
# the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
