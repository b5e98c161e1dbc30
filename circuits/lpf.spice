* sampled third-order loop filter: Cs at pump, share switch to filt, hold switches to vmid
* R(l) = 0.96 k + 0.995 k/um x l for res_high_po_0p35, C = 2.0 fF/um2 + 0.15 fF/um of edge (tt)

.subckt lpf pump filt vctrl vmid share share_en hold holdb vdd vss
* pins: pump in (pump and DAD current), filt vctrl out, vmid in (hold level), share share_en in (sampling switch), hold holdb in (hold switches), vdd vss

* sampling capacitor
* 2.3 pF plus about 0.2 pF of pump, DAD, comparator and wire gives Cs = 2.5 pF. The share pole
* leaves 61 to 64 deg of margin there, and 3.5 pF would take the fast corner down to 57 deg.
XCs pump vss sky130_fd_pr__cap_mim_m3_1 w=33.9 l=33.9 $ 2.3 pF

* share switch, closed from about 0.2 ns after share rises, so the comparator decides first
* A transmission gate at mid rail is weak at 1.8 V. Low-Vt and wide devices hold the charge-sharing
* time constant (Ron with Cs and C2 in series) near 0.28 ns, about 1% left after one period at 800 MHz.
Xgate share share_en vss vss vdd vdd swn sky130_fd_sc_hd__nand2_1 $ x1: one buffer of load
Xdelay swn vss vss vdd vdd swd sky130_fd_sc_hd__buf_1 $ x1: the delay, about 0.1 ns
Xdrv swd vss vss vdd vdd sw sky130_fd_sc_hd__inv_4 $ x4: 20 um NMOS gate and the PMOS driver
Xdrvb sw vss vss vdd vdd swb sky130_fd_sc_hd__inv_8 $ x8: 60 um PMOS gate
XMsn pump sw filt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt: with XMsp at most about 210 Ohm over 0.55 to 1.25 V at tt
XMsp pump swb filt vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 3x the NMOS: carries the top of the window

* zero
* The loop gain k*Icp*R1 at a lock point stays within about 6% over the corners, and the DAD's
* switched nodes keep about a sixth of every pulse's charge off Cs while the window is open. R1
* centres the closed-loop bandwidth between 1.5 and 2.5 MHz over corners, channels and both ends of
* the window.
XR1 filt zero vss sky130_fd_pr__res_high_po_0p35 l=2.5 $ 3.45 kOhm
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=174.6 l=174.6 $ 61 pF
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=174.6 l=174.6 $ 61 pF
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=174.6 l=174.6 $ 61 pF
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=174.6 l=174.6 $ 61 pF $ 244 pF in all: the zero 5% lower for margin at ss

* C2 pole, with Cs the 5.4 pF of the continuous filter
XC2 filt vss sky130_fd_pr__cap_mim_m3_1 w=37.9 l=37.9 $ 2.9 pF

* third pole
* The oscillator's tuning gate adds 60 to 100 fF and the wire 10 fF to C3. The pole lies near
* 25 MHz at tt, where it costs the loop about 3 degrees at the crossover.
XR3 filt vctrl vss sky130_fd_pr__res_high_po_0p35 l=7.7 $ 8.6 kOhm: with C3 and the gate about 6.5 ns; less thermal noise than a larger R3
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ 0.66 pF: under C2/4, so the last section hardly loads filt and adds no peaking

* hold switches
* Every hold current comes through the bias block's vmid follower, about 0.75 kOhm at ss, so C1
* settles with (0.75 kOhm + Ron) * 244 pF whatever the switch. The switches are sized to add little
* to that, and low-Vt devices keep them small at mid rail. Leakage is under 1 pA/um at ss, 125 C.
XMzn zero hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ with XMzp 65 Ohm at tt, 117 Ohm at ss; about 40 fC of injection into 244 pF (0.16 mV)
XMzp zero holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twice the NMOS; l = 0.35 is the kit's shortest low-Vt PMOS
XMfn filt hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 650 Ohm at tt, a fifth of R1, so filt leans to vmid while C1 settles
XMfp filt holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS; about 4 fC on release, passed on to C1 within 20 ns
XMcn vctrl hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.6 kOhm at tt: 3 ns with C3, so vctrl follows filt during band search
XMcp vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 fC (1 mV) into C3 on release

Cwpump pump vss 20f $ pump line to the switch
Cwfilt filt vss 10f $ switch to the filter and the comparator
Cwvctrl vctrl vss 10f $ control line to the oscillator
.ends lpf
