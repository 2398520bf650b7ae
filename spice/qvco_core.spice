* ------------------------------------------------------------
* qvco_core.spice : complementary parallel-coupled quadrature VCO core
* ------------------------------------------------------------
* Two complementary cross-coupled LC oscillators, I (LIP/LIN) and Q (LQP/LQN).
* Coils are outside (qvco.spice). Coupling pairs sit in parallel with the
* NMOS pairs on the shared tail: I drives Q directly, Q drives I crossed.
*
* Intended mode: LO_Q lags LO_I by 90 deg.
* Why a phase lead: with this wiring the tank equations read
* Y_tank = -j*Yc (Q lagging) or +j*Yc (Q leading), Yc the coupling
* transadmittance. With Yc = |Yc|*exp(+j*theta) the coupling feeds
* |Yc|*sin(theta) of negative conductance into the Q-lagging mode and
* takes it from the other, so a lead selects Q lagging; a lag selects Q
* leading. Without a network the coupling pairs' large-signal phase alone
* locks Q leading, so the lead must be large.
* Lead network at each coupling gate: MIM from the other tank (CC*), and
* res_high_po to the gate of the same side's switch (RB*), which also sets
* the gate's DC level. H = j*w*RB*CC / (1 + j*w*RB*(CC + Cg)); with
* RB = 125 ohm, CC = 390 fF, Cg about 140 fF: lead about 45 deg, |H| 0.55
* at 2.44 GHz. The switch-side part of the gate signal only adds to the
* cross-coupled pair.
*
* MOS junctions: finger width wf = w/nf, strips k = int(nf/2) + 1,
* ad = as = 0.29*wf*k, pd = ps = 2*(wf + 0.29)*k (um, um^2).
* Wire loads are estimates (plain C, labelled), to be replaced by extraction.

.subckt qvco_core VDD VSS LIP LIN LQP LQN VTC VTF IB EN

* bias diode
XMBD    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=1.8 nf=1  ad=0.522 as=0.522 pd=4.18  ps=4.18  $ 20 uA in, unit of the tails

* I oscillator: cross-coupled pairs
XMPIP   LIP   LIN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ wide: 0.3 mA at ss_cold on 1.62 V
XMPIN   LIN   LIP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ matched to XMPIP
XMNIP   LIP   LIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ wide: low VGS for ss_cold
XMNIN   LIN   LIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ matched to XMNIP

* I coupling pair: Q drives I crossed
XMCIP   LIP   GIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ half the switch width: m = 0.5
XMCIN   LIN   GIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ matched to XMCIP
XCCIP   LQN   GIP   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 390 fF: lead network
XCCIN   LQP   GIN   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to XCCIP
XRBIP   GIP   LIN   VSS   sky130_fd_pr__res_high_po w=8 l=1.8 $ 125 ohm: lead about 45 deg
XRBIN   GIN   LIP   VSS   sky130_fd_pr__res_high_po w=8 l=1.8 $ matched to XRBIP

* I tail: enable stacked above the mirror
XMEI    TAILI EN    DTI   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=23.2  as=23.2  pd=169.3 ps=169.3 $ on: VDS about 20 mV
XMTI    DTI   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=240 nf=48 ad=36.25 as=36.25 pd=264.5 ps=264.5 $ 133 x diode: 2.7 mA DC, 3 mA oscillating
XCTI    TAILI VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tail cap, about 1 pF

* I tank varactors
XVCIP   VTC   LIP   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ coarse: band and corners
XVCIN   VTC   LIN   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ matched to XVCIP
XVFIP   VTF   LIP   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ fine: about +-2.5 %
XVFIN   VTF   LIN   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XVFIP

* Q oscillator: cross-coupled pairs
XMPQP   LQP   LQN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ as XMPIP
XMPQN   LQN   LQP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8 $ as XMPIP
XMNQP   LQP   LQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ as XMNIP
XMNQN   LQN   LQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ as XMNIP

* Q coupling pair: I drives Q directly
XMCQP   LQP   GQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ as XMCIP
XMCQN   LQN   GQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ as XMCIP
XCCQP   LIP   GQP   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as XCCIP
XCCQN   LIN   GQN   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as XCCIP
XRBQP   GQP   LQN   VSS   sky130_fd_pr__res_high_po w=8 l=1.8 $ as XRBIP
XRBQN   GQN   LQP   VSS   sky130_fd_pr__res_high_po w=8 l=1.8 $ as XRBIP

* Q tail: enable stacked above the mirror
XMEQ    TAILQ EN    DTQ   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=23.2  as=23.2  pd=169.3 ps=169.3 $ as XMEI
XMTQ    DTQ   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.25 w=240 nf=48 ad=36.25 as=36.25 pd=264.5 ps=264.5 $ as XMTI
XCTQ    TAILQ VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCTI

* Q tank varactors
XVCQP   VTC   LQP   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ as XVCIP
XVCQN   VTC   LQN   VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=300 nf=60 ad=44.95 as=44.95 pd=328 ps=328 $ as XVCIP
XVFQP   VTF   LQP   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ as XVFIP
XVFQN   VTF   LQN   VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=90  nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ as XVFIP

* estimated wire loads
CWLIP   LIP   VSS   20f  $ estimated wire load: tank, varactors, LO pin
CWLIN   LIN   VSS   20f  $ estimated wire load: tank, varactors, LO pin
CWLQP   LQP   VSS   20f  $ estimated wire load: tank, varactors, LO pin
CWLQN   LQN   VSS   20f  $ estimated wire load: tank, varactors, LO pin
CWGIP   GIP   VSS   10f  $ estimated wire load: coupling gate, route from Q
CWGIN   GIN   VSS   10f  $ estimated wire load: coupling gate, route from Q
CWGQP   GQP   VSS   10f  $ estimated wire load: coupling gate, route from I
CWGQN   GQN   VSS   10f  $ estimated wire load: coupling gate, route from I
CWTI    TAILI VSS   10f  $ estimated wire load: tail
CWTQ    TAILQ VSS   10f  $ estimated wire load: tail
CWIB    IB    VSS   20f  $ estimated wire load: bias line to four tails

.ends qvco_core
