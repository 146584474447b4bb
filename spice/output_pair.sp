.subckt output_pair out oe oe_b vdd vss

* DIODE PAIR
* The nfet gate is taken at out with its switch in the drain, so the switch stays
* out of the 1/gm path. The pfet switch sits at vdd, where it gets full gate drive.
* Both sides are 1.8 times the first cut's, for about 57 ohms at tt_27C_1v80 (it was 102).
xdp out out pair_p vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=16 ad=17.01 as=19.035 pd=4.64 ps=32.28 $ mid-rail at ss_m20C against the nfet
xdn pair_n out vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=2.61 as=3.915 pd=1.16 ps=19.74 $ near 57 ohms with the pfet at tt

* SERIES SWITCHES
xsp pair_p oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=5.22 as=6.525 pd=2.32 ps=20.9 $ about 8 ohms in series with the diode
xsn out oe pair_n vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=0.58 ps=19.16 $ drop small enough to keep the diode saturated

.ends
