.subckt sum_block pa pb pc env0 env1 env2 env3 env0_b env1_b env2_b env3_b oe oe_b out vdd vss

* CARRIER
xcomb pa pb pc lo_b vdd vss combiner
cw_lo_b lo_b vss 15f $ estimated wire load, lo_b along four slices

* SLICES
xslice0 lo_b env0 env0_b out vdd vss pp_slice
xslice1 lo_b env1 env1_b out vdd vss pp_slice
xslice2 lo_b env2 env2_b out vdd vss pp_slice
xslice3 lo_b env3 env3_b out vdd vss pp_slice
cw_out out vss 25f $ estimated wire load, output spine to the pad

* OUTPUT PAIR
xpair out oe oe_b vdd vss output_pair

.ends
