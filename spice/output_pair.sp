.subckt output_pair out oe oe_b vdd vss

* DIODE PAIR
* The nfet gate is taken at out with its switch in the drain, so the switch stays
* out of the 1/gm path. The pfet switch sits at vdd, where it gets full gate drive.
* Both sides are 1.8 times the first cut's, for about 57 ohms at tt_27C_1v80 (it was 102).
xdp out out pair_p vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=24 ad=17.01 as=18.43 pd=6.96 ps=25.6 $ mid-rail at ss_m20C against the nfet, 24 fingers of 9 um to fit the slices' height
xdn pair_n out vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=2.61 as=3.915 pd=1.16 ps=19.74 $ near 57 ohms with the pfet at tt

* SERIES SWITCHES
xsp pair_p oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=5.22 as=6.09 pd=3.48 ps=16.06 $ about 8 ohms in series with the diode, 12 fingers of 6 um to fit the slices' height
xsn out oe pair_n vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=0.58 ps=19.16 $ drop small enough to keep the diode saturated

.ends
