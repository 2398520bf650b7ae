* ------------------------------------------------------------
* qvco_core.spice : complementary quadrature VCO core
* ------------------------------------------------------------
* Two complementary cross-coupled LC oscillators, I (LIP/LIN) and Q (LQP/LQN),
* with the coils outside (qvco.spice). Coupling pairs sit beside the NMOS pairs
* on the shared tail: Q drives I directly, I drives Q crossed.
*
* Intended mode: LO_Q lags LO_I by 90 deg. With this wiring a lag theta in the
* coupling transadmittance feeds |Yc|*sin(theta) of negative conductance into
* the Q-lagging mode and takes it from the other (design note 8). The lag comes
* from a series res_high_po into each coupling gate, H = 1 / (1 + j*w*R*Cg).
*
* Varactor gates are AC-coupled to the tank through MIM and biased from fixed
* levels, so the C-V no longer follows the tank's common mode. Each tank side
* has two banks: A with its gates at VDD through a resistor, B on a divider
* from VDD. Their C-V steps fall at different tune voltages, so Kvco stays
* within a narrow range. The B dividers share one enable switch at the bottom
* and draw nothing asleep. Every gate node has its own bias path because a
* shared bias node would have to carry the common-mode charge of all the gate
* nodes, which the tank's common-mode step at enable puts there.
*
* The tail mirror's gate IB is held by XCBI and XCBQ to EN. Without them the
* tail drains' envelope, coupled through the mirror's gate-drain capacitance,
* moves IB with the amplitude and the core squegs at the bottom of the band
* at sf_cold. A capacitor to VSS would have to be charged by the 20 uA
* reference and delays start-up; tied to EN it is charged by EN's own edge.
*
* MOS junctions: finger width wf = w/nf, strips k = int(nf/2) + 1,
* ad = as = 0.29*wf*k, pd = ps = 2*(wf + 0.29)*k (um, um^2).

.subckt qvco_core VDD VSS LIP LIN LQP LQN VTC VTF IB EN

* ---- bias ----
XMBD    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=5   nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ one tail finger: same wf and l as XMTI, 20 uA
XMVB    VBS   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=10  nf=2   ad=2.9    as=2.9    pd=21.16  ps=21.16  $ B dividers off asleep: 20 mV at 0.45 mA

* ---- I oscillator ----
XMPIP   LIP   LIN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ wide: low |VGS| at ss_cold
XMPIN   LIN   LIP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ matched to XMPIP
XMNIP   LIP   LIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ wide: low VGS at ss_cold
XMNIN   LIN   LIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ matched to XMNIP

* I coupling pair, Q drives I directly
XMCIP   LIP   GIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ half the pair width: m = 0.5
XMCIN   LIN   GIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ matched to XMCIP
XRCIP   LQP   GIP   VSS        sky130_fd_pr__res_high_po w=2.85 l=2.1 $ 382 ohm at tt with its heads: lag 31 to 39 deg over corners
XRCIN   LQN   GIN   VSS        sky130_fd_pr__res_high_po w=2.85 l=2.1 $ matched to XRCIP

* I tail, enable above the mirror
XMEI    TAILI EN    DTI   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ enable switch
XMTI    DTI   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=680 nf=136 ad=100.05 as=100.05 pd=730.02 ps=730.02 $ 136 x XMBD: 2.2 mA at tt, l=0.15 for low Vdsat (64 mV)
XCTI    TAILI VSS              sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XCBI    IB    EN               sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF: see the mirror gate note above

* I tank: two AC-coupled varactor banks
XCVIPA1 LIP   VGIPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF: two per bank keep the tuning ratio
XCVIPA2 LIP   VGIPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ in parallel with XCVIPA1
XRTIPA  VDD   VGIPA VSS         sky130_fd_pr__res_high_po w=0.35 l=3.35 $ 4.30 kohm at tt with its heads: gate at VDD, tau about 20 ns
XVCIPA  VTC   VGIPA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ coarse: 1.35 pF inverted, 0.22 pF depleted
XVFIPA  VTF   VGIPA VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ fine: half on each bank, -1.6 / +1.2 % at tt
XCVIPB1 LIP   VGIPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF: two per bank keep the tuning ratio
XCVIPB2 LIP   VGIPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ in parallel with XCVIPB1
XRTIPB  VDD   VGIPB VSS         sky130_fd_pr__res_high_po w=0.35 l=7.97 $ 8.89 kohm at tt with its heads: 0.45 VDD
XRBIPB  VGIPB VBS   VSS         sky130_fd_pr__res_high_po w=0.35 l=6.34 $ 7.27 kohm at tt with its heads
XVCIPB  VTC   VGIPB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ coarse: 1.35 pF inverted, 0.22 pF depleted
XVFIPB  VTF   VGIPB VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ fine: half on each bank, -1.6 / +1.2 % at tt
XCVINA1 LIN   VGINA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCVIPA1
XCVINA2 LIN   VGINA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTINA  VDD   VGINA VSS         sky130_fd_pr__res_high_po w=0.35 l=3.35 $ matched to XRTIPA
XVCINA  VTC   VGINA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ matched to XVCIPA
XVFINA  VTF   VGINA VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ matched to XVFIPA
XCVINB1 LIN   VGINB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCVIPB1
XCVINB2 LIN   VGINB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTINB  VDD   VGINB VSS         sky130_fd_pr__res_high_po w=0.35 l=7.97 $ matched to XRTIPB
XRBINB  VGINB VBS   VSS         sky130_fd_pr__res_high_po w=0.35 l=6.34 $ matched to XRBIPB
XVCINB  VTC   VGINB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ matched to XVCIPB
XVFINB  VTF   VGINB VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ matched to XVFIPB

* ---- Q oscillator ----
XMPQP   LQP   LQN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ as XMPIP
XMPQN   LQN   LQP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ as XMPIP
XMNQP   LQP   LQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ as XMNIP
XMNQN   LQN   LQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ as XMNIP

* Q coupling pair, I drives Q crossed
XMCQP   LQP   GQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ as XMCIP
XMCQN   LQN   GQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ as XMCIP
XRCQP   LIN   GQP   VSS        sky130_fd_pr__res_high_po w=2.85 l=2.1 $ as XRCIP
XRCQN   LIP   GQN   VSS        sky130_fd_pr__res_high_po w=2.85 l=2.1 $ as XRCIP

* Q tail, enable above the mirror
XMEQ    TAILQ EN    DTQ   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ as XMEI
XMTQ    DTQ   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=680 nf=136 ad=100.05 as=100.05 pd=730.02 ps=730.02 $ as XMTI
XCTQ    TAILQ VSS              sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCTI
XCBQ    IB    EN               sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ as XCBI

* Q tank: two AC-coupled varactor banks
XCVQPA1 LQP   VGQPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XCVQPA2 LQP   VGQPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTQPA  VDD   VGQPA VSS         sky130_fd_pr__res_high_po w=0.35 l=3.35 $ as XRTIPA
XVCQPA  VTC   VGQPA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPA
XVFQPA  VTF   VGQPA VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPA
XCVQPB1 LQP   VGQPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XCVQPB2 LQP   VGQPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTQPB  VDD   VGQPB VSS         sky130_fd_pr__res_high_po w=0.35 l=7.97 $ as XRTIPB
XRBQPB  VGQPB VBS   VSS         sky130_fd_pr__res_high_po w=0.35 l=6.34 $ as XRBIPB
XVCQPB  VTC   VGQPB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPB
XVFQPB  VTF   VGQPB VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPB
XCVQNA1 LQN   VGQNA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XCVQNA2 LQN   VGQNA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTQNA  VDD   VGQNA VSS         sky130_fd_pr__res_high_po w=0.35 l=3.35 $ as XRTIPA
XVCQNA  VTC   VGQNA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPA
XVFQNA  VTF   VGQNA VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPA
XCVQNB1 LQN   VGQNB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XCVQNB2 LQN   VGQNB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTQNB  VDD   VGQNB VSS         sky130_fd_pr__res_high_po w=0.35 l=7.97 $ as XRTIPB
XRBQNB  VGQNB VBS   VSS         sky130_fd_pr__res_high_po w=0.35 l=6.34 $ as XRBIPB
XVCQNB  VTC   VGQNB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPB
XVFQNB  VTF   VGQNB VTF   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPB

.ends qvco_core
