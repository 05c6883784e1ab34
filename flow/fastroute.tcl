# Global routing resources for molinj_logic

# hold back met1 for the cells' pins
# At the platform's 0.2 on every layer the first detailed route pass left
# 4,665 violations, 3,370 of them met1 shorts and spacing, and the detailed
# route took 20.4 CPU minutes. At 0.6 on met1 the same netlist left 3,012 and
# took 13.5.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER) 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
