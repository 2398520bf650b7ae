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
* has three gate nodes: coarse bank A, bank B (coarse and fine), and bank A's
* fine varactor on a node of its own. Every gate node has its own resistor to
* a level shared by all four tank sides: VGA at 0.72 VDD for bank A and the
* fine node, VGB at 0.45 VDD for bank B. No DC current flows in a gate
* resistor, so its mismatch does not move the gate level, and the two wide
* dividers that make the levels are common to I and Q, where a divider on each
* gate node would give each tank a level of its own. The levels are AC quiet,
* because the four tank sides' fundamentals and the I and Q second harmonics
* cancel on them. A VTC step or the enable moves the gate nodes' common
* charge, which settles through the gate resistor plus the level's Thevenin
* resistance counted once for each node on it: 2.6 kohm with 220 and 500 ohm
* levels settle in about 20 ns, as one node on 4.3 kohm did (design note 80).
* The dividers share one enable switch at the bottom and draw nothing asleep.
*
* Gate levels are set by oxide stress. The gate nodes carry 0.4 to 0.5 V of
* the tank swing, and with the tune pins at 0 V a gate at VDD would see up to
* 2.36 V at ff_hot. The levels above keep every gate-to-channel voltage below
* 1.98 V. Bank A's fine varactor then sits below its C-V step at VTF = 0.9 V,
* so its channel is fed from VTFH = 0.65 VTF, which puts the step back about
* the middle of the pin. The VTFH divider has its own enable switch, so no
* current flows from VTF asleep.
*
* The tail mirror's gate IB is held by XCBI and XCBQ to EN. Without them the
* tail drains' envelope, coupled through the mirror's gate-drain capacitance,
* moves IB with the amplitude and the core squegs at the bottom of the band
* at sf_cold. A capacitor to VSS would have to be charged by the 80 uA
* reference and delays start-up; tied to EN it is charged by EN's own edge.
*
* MOS junctions: finger width wf = w/nf, strips k = int(nf/2) + 1,
* ad = as = 0.29*wf*k, pd = ps = 2*(wf + 0.29)*k (um, um^2).

.subckt qvco_core VDD VSS LIP LIN LQP LQN VTC VTF IB EN

* ---- bias ----
XMBD    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.3  w=40  nf=8   ad=7.25   as=7.25   pd=52.9   ps=52.9   $ eight tail fingers: same wf and l as XMTI, 80 uA, so that the tail gates settle as fast as at l = 0.15
XMVB    VBS   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=50  nf=10  ad=7.25   as=7.25   pd=52.9   ps=52.9   $ level dividers off asleep: about 20 mV at 2.4 mA
XRAT    VDD   VGA   VSS        sky130_fd_pr__res_high_po w=2.85 l=1.43  $ 306 ohm at tt with its heads: VGA = 0.72 VDD, 220 ohm with XRAB, so that eight gate nodes settle through 2.6 k + 8 x 220 ohm in about 20 ns
XRAB    VGA   VBS   VSS        sky130_fd_pr__res_high_po w=2.85 l=5.54 $ 774 ohm at tt with its heads, the switch's drop taken off; wide: the level's own spread is small
XRBT    VDD   VGB   VSS        sky130_fd_pr__res_high_po w=2.85 l=8.5  $ 1110 ohm at tt with its heads: VGB = 0.45 VDD, 500 ohm with XRBB, four gate nodes through 2.6 k + 4 x 500 ohm
XRBB    VGB   VBS   VSS        sky130_fd_pr__res_high_po w=2.85 l=6.55 $ 890 ohm at tt with its heads, the switch's drop taken off
XMVH    VHS   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=5   nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ VTFH divider off asleep, its own switch: no path from VDD to VTF
XRHT    VTF   VTFH  VSS        sky130_fd_pr__res_high_po w=0.35 l=9.86  $ 10.77 kohm at tt with its heads: VTFH = 0.65 VTF
XRHB    VTFH  VHS   VSS        sky130_fd_pr__res_high_po w=0.35 l=19.15 $ 20.0 kohm at tt with its heads: 7.0 kohm with XRHT, tau about 13 ns on VTFH

* ---- I oscillator ----
XMPIP   LIP   LIN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ wide: low |VGS| at ss_cold
XMPIN   LIN   LIP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ matched to XMPIP
XMNIP   LIP   LIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ wide: low VGS at ss_cold
XMNIN   LIN   LIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ matched to XMNIP

* I coupling pair, Q drives I directly
XMCIP   LIP   GIP   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ half the pair width: m = 0.5
XMCIN   LIN   GIN   TAILI VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ matched to XMCIP
XRCIP   LQP   GIP   VSS        sky130_fd_pr__res_high_po w=5.73 l=5.47 $ 382 ohm at tt with its heads: lag 31 to 39 deg over corners; wide and long: 0.5 % mismatch, against 1.3 % at 2.85 x 2.1, which set a third of the LO phase spread
XRCIN   LQN   GIN   VSS        sky130_fd_pr__res_high_po w=5.73 l=5.47 $ matched to XRCIP

* I tail, enable above the mirror
XMEI    TAILI EN    DTI   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ enable switch
XMTI    DTI   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.3  w=1360 nf=272 ad=198.65 as=198.65 pd=1449.46 ps=1449.46 $ 34 x XMBD: 2.2 mA at tt; W/L as at l = 0.15 for the same low Vdsat, four times the area: the I/Q tail mismatch set a third of the LO phase spread
XCTI    TAILI VSS              sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XCBI    IB    EN               sky130_fd_pr__cap_mim_m3_1 w=41.5 l=20 $ 1.66 pF: see the mirror gate note above; in step with the tail gates, 3.4 times those at l = 0.15

* I tank: three AC-coupled gate nodes a side
XCVIPA1 LIP   VGIPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF: two per bank keep the tuning ratio
XCVIPA2 LIP   VGIPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ in parallel with XCVIPA1
XRTIPA  VGA   VGIPA VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ 2.60 kohm at tt with its heads: the node's own path to VGA; lower than the 4.3 k of one node alone, since the level's own 220 ohm counts eight times for the nodes' common charge
XVCIPA  VTC   VGIPA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ coarse: 1.35 pF inverted, 0.22 pF depleted
XCVIPB1 LIP   VGIPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF: two per bank keep the tuning ratio
XCVIPB2 LIP   VGIPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ in parallel with XCVIPB1
XRTIPB  VGB   VGIPB VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ 2.60 kohm at tt with its heads: the node's own path to VGB
XVCIPB  VTC   VGIPB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ coarse: sets f_min at ss_cold_lo against f_max at ff_hot
XVFIPB  VTF   VGIPB VTF   VSS  sky130_fd_pr__nfet_01v8 l=1    w=30  nf=6   ad=5.8    as=5.8    pd=42.32  ps=42.32  $ fine, low side: l = 1 for less overlap capacitance
XCVIPF  LIP   VGIPF           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF: fine node of its own, not in series with bank A's coarse varactor
XRTIPF  VGA   VGIPF VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ 2.60 kohm at tt with its heads: the fine node's own path to VGA
XVFIPA  VTFH  VGIPF VTFH  VSS  sky130_fd_pr__nfet_01v8 l=1    w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ fine, high side: l = 1 for less overlap capacitance
XCVINA1 LIN   VGINA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCVIPA1
XCVINA2 LIN   VGINA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTINA  VGA   VGINA VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ matched to XRTIPA
XVCINA  VTC   VGINA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ matched to XVCIPA
XCVINB1 LIN   VGINB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCVIPB1
XCVINB2 LIN   VGINB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTINB  VGB   VGINB VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ matched to XRTIPB
XVCINB  VTC   VGINB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ matched to XVCIPB
XVFINB  VTF   VGINB VTF   VSS  sky130_fd_pr__nfet_01v8 l=1    w=30  nf=6   ad=5.8    as=5.8    pd=42.32  ps=42.32  $ matched to XVFIPB
XCVINF  LIN   VGINF           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCVIPF
XRTINF  VGA   VGINF VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ matched to XRTIPF
XVFINA  VTFH  VGINF VTFH  VSS  sky130_fd_pr__nfet_01v8 l=1    w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ matched to XVFIPA

* ---- Q oscillator ----
XMPQP   LQP   LQN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ as XMPIP
XMPQN   LQN   LQP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80  ad=59.45  as=59.45  pd=433.78 ps=433.78 $ as XMPIP
XMNQP   LQP   LQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ as XMNIP
XMNQN   LQN   LQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40  ad=30.45  as=30.45  pd=222.18 ps=222.18 $ as XMNIP

* Q coupling pair, I drives Q crossed
XMCQP   LQP   GQP   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ as XMCIP
XMCQN   LQN   GQN   TAILQ VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20  ad=15.95  as=15.95  pd=116.38 ps=116.38 $ as XMCIP
XRCQP   LIN   GQP   VSS        sky130_fd_pr__res_high_po w=5.73 l=5.47 $ as XRCIP
XRCQN   LIP   GQN   VSS        sky130_fd_pr__res_high_po w=5.73 l=5.47 $ as XRCIP

* Q tail, enable above the mirror
XMEQ    TAILQ EN    DTQ   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ as XMEI
XMTQ    DTQ   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.3  w=1360 nf=272 ad=198.65 as=198.65 pd=1449.46 ps=1449.46 $ as XMTI
XCTQ    TAILQ VSS              sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCTI
XCBQ    IB    EN               sky130_fd_pr__cap_mim_m3_1 w=41.5 l=20 $ as XCBI

* Q tank: three AC-coupled gate nodes a side
XCVQPA1 LQP   VGQPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XCVQPA2 LQP   VGQPA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTQPA  VGA   VGQPA VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPA
XVCQPA  VTC   VGQPA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPA
XCVQPB1 LQP   VGQPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XCVQPB2 LQP   VGQPB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTQPB  VGB   VGQPB VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPB
XVCQPB  VTC   VGQPB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ as XVCIPB
XVFQPB  VTF   VGQPB VTF   VSS  sky130_fd_pr__nfet_01v8 l=1    w=30  nf=6   ad=5.8    as=5.8    pd=42.32  ps=42.32  $ as XVFIPB
XCVQPF  LQP   VGQPF           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPF
XRTQPF  VGA   VGQPF VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPF
XVFQPA  VTFH  VGQPF VTFH  VSS  sky130_fd_pr__nfet_01v8 l=1    w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPA
XCVQNA1 LQN   VGQNA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XCVQNA2 LQN   VGQNA           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPA1
XRTQNA  VGA   VGQNA VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPA
XVCQNA  VTC   VGQNA VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=240 nf=48  ad=36.25  as=36.25  pd=264.5  ps=264.5  $ as XVCIPA
XCVQNB1 LQN   VGQNB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XCVQNB2 LQN   VGQNB           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPB1
XRTQNB  VGB   VGQNB VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPB
XVCQNB  VTC   VGQNB VTC   VSS  sky130_fd_pr__nfet_01v8 l=0.5  w=150 nf=30  ad=23.2   as=23.2   pd=169.28 ps=169.28 $ as XVCIPB
XVFQNB  VTF   VGQNB VTF   VSS  sky130_fd_pr__nfet_01v8 l=1    w=30  nf=6   ad=5.8    as=5.8    pd=42.32  ps=42.32  $ as XVFIPB
XCVQNF  LQN   VGQNF           sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCVIPF
XRTQNF  VGA   VGQNF VSS         sky130_fd_pr__res_high_po w=0.35 l=1.645 $ as XRTIPF
XVFQNA  VTFH  VGQNF VTFH  VSS  sky130_fd_pr__nfet_01v8 l=1    w=50  nf=10  ad=8.7    as=8.7    pd=63.48  ps=63.48  $ as XVFIPA

.ends qvco_core
