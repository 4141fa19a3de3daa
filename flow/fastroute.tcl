# Global routing setup of sspll_ctrl (FASTROUTE_TCL). The platform's fastroute.tcl takes 5 % off
# each layer's capacity; on the tracks of flow/make_tracks.tcl a 30 % adjustment (`signoff help
# closing`, ihp-sg13g2) leaves the detailed router room, so that it converges in a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
