.subckt sum_block pa pb pc env0 env1 env2 env3 env0_b env1_b env2_b env3_b oe oe_b out vdd vss

* PHASE LINES
xcomb pa pb pc la lb lc vdd vss combiner

* SLICES
xslice0 la lb lc env0 env0_b out vdd vss pp_slice
xslice1 la lb lc env1 env1_b out vdd vss pp_slice
xslice2 la lb lc env2 env2_b out vdd vss pp_slice
xslice3 la lb lc env3 env3_b out vdd vss pp_slice

* OUTPUT PAIR
xpair out oe oe_b vdd vss output_pair

.ends
