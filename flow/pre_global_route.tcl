source $::env(HUTQAL_FLOW_DIR)/tie_padding.tcl

# MET1 LEFT TO THE PINS
# met1 is derated 60 % here against the platform's 20 % on every layer, so the global route sends the long
# horizontal runs up to met3. Long met1 runs crossed the pin jogs of the small cells and made most of the
# shorts that the detailed router then took several passes to clear.
set_global_routing_layer_adjustment met1 0.60

# NO PIN ACCESS BEFORE THE GLOBAL ROUTE
# The stock step runs the detailed router's pin access here, and the detailed route runs it again after
# the timing repair has changed the cells. The first run is dropped, so the global route takes its pin
# positions from the pin shapes. It cost about 1.5 CPU minutes and made the repair's incremental routes
# three times slower.
rename pin_access {}
proc pin_access {args} {}
