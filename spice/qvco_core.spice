* ------------------------------------------------------------
* qvco_core.spice : complementary parallel-coupled quadrature VCO core
* ------------------------------------------------------------
* Two complementary cross-coupled LC oscillators, I (LIP/LIN) and Q (LQP/LQN).
* Coils are outside (qvco.spice). Coupling pairs sit in parallel with the
* NMOS pairs on the shared tail: Q drives I directly, I drives Q crossed.
*
* Intended mode: LO_Q lags LO_I by 90 deg.
* With this wiring the tank equations read Y_tank = -j*Yc for Q leading and
* +j*Yc for Q lagging, Yc the coupling transadmittance. With
* Yc = |Yc|*exp(-j*theta), a lag theta, the coupling feeds |Yc|*sin(theta)
* of negative conductance into the Q-lagging mode and takes it from the
* other; a lead would select Q leading. The coupling pairs' own
* large-signal delay is a lag too, so the two add.
* Lag network: a series res_high_po into each coupling gate,
* H = 1 / (1 + j*w*R*Cg); with R = 400 ohm and Cg about 140 fF, a lag of
* about 40 deg at |H| 0.77. It loads the driving tank with about 1 mS,
* half the coil's loss, where the lead network it replaced cost about
* 3.5 mS (an RC high-pass dissipates the gate's charge at its
* own resistor and still attenuates).
*
* MOS junctions: finger width wf = w/nf, strips k = int(nf/2) + 1,
* ad = as = 0.29*wf*k, pd = ps = 2*(wf + 0.29)*k (um, um^2).

.subckt qvco_core VDD VSS LIP LIN LQP LQN VTC VTF IB EN

* bias diode
XMBD    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=1.8 nf=1  ad=0.522 as=0.522 pd=4.18  ps=4.18  $ 20 uA in, unit of the tails

* I oscillator: cross-coupled pairs
XMPIP   LIP   LIN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ wide: 0.3 mA at ss_cold on 1.62 V
XMPIN   LIN   LIP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ matched to XMPIP
XMNIP   LIP   LIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ wide: low VGS for ss_cold
XMNIN   LIN   LIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ matched to XMNIP

* I coupling pair: Q drives I directly, through the lag resistors
XMCIP   LIP   GIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ half the switch width: m = 0.5
XMCIN   LIN   GIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ matched to XMCIP
XRCIP   LQP   GIP   VSS   sky130_fd_pr__res_high_po w=2 l=1.2 $ 400 ohm into the gate: lag about 40 deg
XRCIN   LQN   GIN   VSS   sky130_fd_pr__res_high_po w=2 l=1.2 $ matched to XRCIP

* I tail: enable stacked above the mirror
XMEI    TAILI EN    DTI   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=23.2  as=23.2  pd=169.3 ps=169.3 $ on: VDS about 20 mV
XMTI    DTI   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=240 nf=48 ad=36.25 as=36.25 pd=264.5 ps=264.5 $ 133 x diode: 2.7 mA DC, 3 mA oscillating
XCTI    TAILI VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tail cap, about 1 pF

* I tank: fixed cap and varactors
XCFI    LIP   LIN   sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF: centres the band at tt
XVCIP   VTC   LIP   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ coarse: band and corners
XVCIN   VTC   LIN   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ matched to XVCIP
XVFIP   VTF   LIP   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ fine: about +-2.5 %
XVFIN   VTF   LIN   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XVFIP

* Q oscillator: cross-coupled pairs
XMPQP   LQP   LQN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ as XMPIP
XMPQN   LQN   LQP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ as XMPIP
XMNQP   LQP   LQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ as XMNIP
XMNQN   LQN   LQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ as XMNIP

* Q coupling pair: I drives Q crossed, through the lag resistors
XMCQP   LQP   GQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ as XMCIP
XMCQN   LQN   GQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ as XMCIP
XRCQP   LIN   GQP   VSS   sky130_fd_pr__res_high_po w=2 l=1.2 $ as XRCIP
XRCQN   LIP   GQN   VSS   sky130_fd_pr__res_high_po w=2 l=1.2 $ as XRCIP

* Q tail: enable stacked above the mirror
XMEQ    TAILQ EN    DTQ   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=23.2  as=23.2  pd=169.3 ps=169.3 $ as XMEI
XMTQ    DTQ   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=240 nf=48 ad=36.25 as=36.25 pd=264.5 ps=264.5 $ as XMTI
XCTQ    TAILQ VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCTI

* Q tank: fixed cap and varactors
XCFQ    LQP   LQN   sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ as XCFI
XVCQP   VTC   LQP   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ as XVCIP
XVCQN   VTC   LQN   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ as XVCIP
XVFQP   VTF   LQP   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ as XVFIP
XVFQN   VTF   LQN   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ as XVFIP

.ends qvco_core
