# Global and detailed placement, then every gap filled with the 1-site tap (no fill cell yet).
global_placement -density 0.6 -skip_io
detailed_placement
filler_placement -prefix FILL_ elTAPVPWRVGND_1
global_connect   ;# the fillers' rails
check_placement -verbose
