# Global routing: met1..met4 for signals and clocks (met5 left to the PDN of a
# parent).  met1 is the cells' pin layer: lower its capacity so pin access
# keeps room.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met4 0.2
set_routing_layers -signal met1-met4 -clock met1-met4
