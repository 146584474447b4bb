.subckt output_pair out oe oe_b vdd vss

* DIODE PAIR
* The nfet gate is taken at out with its switch in the drain, so the switch stays
* out of the 1/gm path. The pfet switch sits at vdd, where it gets full gate drive.
xdp out out pair_p vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=2.32 ps=32.9 $ mid-rail at ss_m20C against the nfet
xdn pair_n out vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ pair current under 2 mA at ff_m20C

* SERIES SWITCHES
xsp pair_p oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ about 15 ohms in series with the diode
xsn out oe pair_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ drop small enough to keep the diode saturated

.ends
