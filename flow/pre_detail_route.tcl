# flow/pre_detail_route.tcl: PRE_DETAIL_ROUTE_TCL of the stock flow. Filler (fill_1, fill_2;
# no decaps) goes in before detailed routing, so that the router sees it (`signoff help
# closing`, ihp-sg13g2).
filler_placement $::env(FILL_CELLS)
check_placement
