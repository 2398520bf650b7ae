* ----------------------------------------------------------------------------
* lna.spice : inductively degenerated cascode LNA
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.include coil.spice

.subckt lna VDD VSS RFIN OUT IB EN

* enable inverter
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter, minimum size
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ enable inverter, minimum size

* input match: DC block, Lg, added gate capacitance, Ls
XCDC1  RFIN INC   sky130_fd_pr__cap_mim_m3_1 w=16 l=16             $ DC block, four 0.5 pF: in the series resonance,
XCDC2  RFIN INC   sky130_fd_pr__cap_mim_m3_1 w=16 l=16             $ and the gate bias charges it (R6)
XCDC3  RFIN INC   sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ as XCDC1: at most 30 um a side, so four
XCDC4  RFIN INC   sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ as XCDC1
XLG    INC  G1    coil l=6.6n                                      $ resonates the gate loop at 2.44 GHz
XCEX   G1   S1    sky130_fd_pr__cap_mim_m3_1 w=16 l=16             $ 0.5 pF: trades Lg loss against M1 noise
XLS    S1   VSS   coil l=1n                                        $ Re(Zin) = wT Ls = 50 ohm

* gain and cascode devices
XM1    D1   G1    S1  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=29.7 pd=232 ps=238 $ gm 51 mS at 4.7 mA: NF 2.3 dB at tt
XM2    OUT  GC    D1  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=9.4 pd=70 ps=76       $ cascode, half width for less drain C

* drain tank
XLD    VDD  OUT   coil l=4n                                        $ Rp about 600 ohm
XRD    VDD  OUT   VSS sky130_fd_pr__res_high_po w=2.85 l=6.8      $ 0.92 k at tt with its heads: lowers the tank Rp by 4 dB, so the pre-amp and mixer stay linear
XCT    OUT  VSS   sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5            $ tank trim to 2.44 GHz with the pre-amp load

* gate bias: replica diode, one finger of M1, through 10 k
XMB    IB   IB    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 125 uA: one of M1's 40 fingers
XRB    IB   G1    VSS sky130_fd_pr__res_high_po w=0.69 l=20.1     $ 10.0 k at tt with its heads: RC with the DC block under 40 ns
XCB    IB   VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ 0.2 pF: quiet replica node
XMBD   IB   ENB   VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pulls M1's gate to VSS asleep

* cascode gate: VDD awake, VSS asleep
XMCP   GC   ENB   VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode gate to VDD: no DC current, 2 um for a fast wake
XMCN   GC   ENB   VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ cascode gate to VSS asleep, small, off awake
XCC    GC   VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ 0.8 pF: cascode gate at AC ground

* estimated wire loads
CWG    G1   VSS  15f
CWD    D1   VSS  10f
CWO    OUT  VSS  25f
.ends lna
