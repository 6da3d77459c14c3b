# Global routing layers for synth_control

# met1 and met2 are derated further than the kit's 0.2, because met1 also carries the rails
# and the pin access, and the first detailed-route pass met most of its shorts there. Routes
# move up to met3 and met4, which were nearly empty.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.35

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
