* pfd: tri-state phase-frequency detector on kit flip-flops, with enable and forced pulses
.subckt pfd ref div en force up upb dn dnb vdd vss
* pins: ref div in (edges), en in (low holds both flops reset), force in (high turns up and dn on), up upb dn dnb out (pump switches)

* edge flip-flops
XFU ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1 $ smallest kit flop: drives only the first NOR
XFD div vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ as XFU, so both paths match

* reset with delay
* The delay lets both outputs reach the rails before the reset, so the pump sees no dead zone.
XRN qu qd vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1 $ x1: two reset pins of load
XRD rst0 en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1 $ x1 and: the enable gate is also the delay that sets the reset pulse near 250 ps

* up and upb, make before break
* The first stage is a NOR of the flop and force, so a forced pulse takes the same path as a
* detector pulse. up follows upb through an inverter with a low threshold, so the dump switch
* opens after the pump switch has closed and closes before it opens, and sp never floats.
* A forced pulse sources half a trim step less than a balanced pump would. The search keeps a
* bit unless the pump node rises, so without this it would settle up to a whole step low.
XUF1 unf force vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, twice a single device's width
XUA1 una qu unf vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair
XUA2 una qu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P/N 2 per path
XUF2 una force vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4 as=0.4 pd=3.34 ps=3.34 $ 8% short of XDF2: a forced up pulse starts about 13 ps late
XUB1 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-up: up rises only once upb is low
XUB2 up upb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong pull-down: up falls as soon as upb leaves the rail
XUT1 una vss upb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pass gate, always on: delay of one inverter
XUT2 una vdd upb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate, always on

* dn and dnb, make before break
* The sink's switches conduct only near the top of the swing, so dnb follows dn through an
* inverter with a high threshold. Otherwise sn drops while both are off and takes its charge
* back from pump.
XDF1 dnf force vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XUF1
XDA1 dna qd dnf vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XUA1
XDA2 dna qd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XUA2
XDF2 dna force vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XUA2
XDB1 dn dna vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12 NMOS switch gates, the balance capacitor and XDT
XDB2 dn dna vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ P/N 2
XDT1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up: dnb rises as soon as dn leaves the rail
XDT2 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: dnb falls only once dn is high

* load balance
* The pump's NMOS switches load dn and dnb far less than its PMOS switches load up and upb.
XCDN dn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF: brings dn near the load of up
XCDNB dnb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF: as XCDN

* wiring to the pump, which sits beside the detector
Cwup up vss 5f $ up line
Cwupb upb vss 5f $ upb line
Cwdn dn vss 5f $ dn line
Cwdnb dnb vss 5f $ dnb line
Cwforce force vss 5f $ force line from the logic
Cwen en vss 5f $ enable line from the logic
.ends pfd
