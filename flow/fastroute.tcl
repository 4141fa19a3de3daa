# Global routing setup of sspll_ctrl (FASTROUTE_TCL). The platform's fastroute.tcl takes 5 % off
# each layer's capacity; here 30 % on Metal3 to Metal5 (`signoff help closing`, ihp-sg13g2) and
# 80 % on Metal2 (notes/flow-route-cost.md): every Metal1 pin is reached by a Via1 up to Metal2, so
# many of the vertical Metal2 tracks over the rows are taken by the pins' own stubs, which the global
# router does not count. With 30 % on Metal2 too it filled 25 % of Metal2 and 2.6 % of Metal4, and
# the detailed router's first pass met 829 violations (run B0), nearly all on Metal2 where through
# wires cross the pins' stubs; 80 % sends the long vertical wires to Metal4 (46 % of Metal2's
# derated capacity, 16 % of Metal4's) and the first pass met 349 (runs A and F3).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
