# Global and detailed routing on met1..met3 (li1 carries the cells' pins only, met4 the straps).
set_routing_layers -signal met1-met3
global_route -congestion_iterations 30
detailed_route -output_drc $out_dir/5_route_drc.rpt -or_seed $seed -verbose 1
