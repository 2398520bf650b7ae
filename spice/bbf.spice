* ----------------------------------------------------------------------------
* bbf.spice : baseband channel-select filter, fourth-order Butterworth
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.subckt bbf VDD VSS INP INN OUTP OUTN IB EN

* bias, output level and enable
XMB    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16                    $ IB diode: two 4/2 fingers at 20 uA; 10 uA a finger is the unit of every NMOS source, long for the filters' gain match
XMBN   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ one unit into the PMOS line
XMBP   VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ PMOS line diode, one finger of XM3
XMIP   ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ minimum size
XMIN   ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ minimum size
XMOFF  IB    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ asleep: NMOS gate line to VSS, so every tail and sink is off
XRT    VDD   VCM   VSS  sky130_fd_pr__res_high_po w=0.69 l=383.06                                                      $ with XRB: VCM = 0.55 VDD, 4.5 uA at tt
XRB    VCM   VCB   VSS  sky130_fd_pr__res_high_po w=0.69 l=468.24                                                      $ with XRT
XMCM   VCB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ opens the divider asleep

* input transconductor, gates on the pins
* Most of each side's current comes from XM3 and XM4, so the load resistors
* set a gain near 70 with a 0.65 V drop that keeps the pair saturated at the
* pins' highest level.
XM1    YN    INP   TG    VSS  sky130_fd_pr__nfet_01v8 l=2 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18                 $ weak inversion, gm 2.2 mS at 107 uA; 800 um2 for flicker at 500 kHz
XM2    YP    INN   TG    VSS  sky130_fd_pr__nfet_01v8 l=2 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18                 $ matched to XM1
XMTG   TG    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=88 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96              $ 22 units, 220 uA
XM3    YP    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=2 w=72 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9                    $ nine fingers, 90 uA: XRLP carries only 20 uA of its side
XM4    YN    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 l=2 w=72 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9                    $ matched to XM3
XMH    VDDL  ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16                $ 12 mV at 40 uA; opens the loads asleep
XRLP   VDDL  YP    VSS  sky130_fd_pr__res_high_po w=1.41 l=140.22                                                      $ 32.5 k: 0.65 V drop at 20 uA, gm R about 70 ahead of the first biquad
XRLN   VDDL  YN    VSS  sky130_fd_pr__res_high_po w=1.41 l=140.22                                                      $ matched to XRLP

* first biquad, Q 1.31, multiple feedback
XR1P   YP    X1P   VSS  sky130_fd_pr__res_high_po w=1.41 l=118.46                                                      $ R1 = 60 k with XRLP: passband gain 0.5
XR1N   YN    X1N   VSS  sky130_fd_pr__res_high_po w=1.41 l=118.46                                                      $ matched to XR1P
XR3P   X1P   A1P   VSS  sky130_fd_pr__res_high_po w=1.41 l=85.82                                                       $ R3 = 20 k
XR3N   X1N   A1N   VSS  sky130_fd_pr__res_high_po w=1.41 l=85.82                                                       $ matched to XR3P
XR2P   X1P   O1N   VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ R2 = 30 k
XR2N   X1N   O1P   VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ matched to XR2P
XC1a   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0                                                            $ C1 floating, 10.2 pF in six
XC1b   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
XC1c   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
XC1d   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
XC1e   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
XC1f   X1P   X1N   sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
XC2Pa  A1P   O1N   sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1                                                            $ C2 = 2.0 pF in two
XC2Na  A1N   O1P   sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1                                                            $ matched
XC2Pb  A1P   O1N   sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
XC2Nb  A1N   O1P   sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1                                                            $ matched

* first amplifier: two stages, output level held to VCM
XM1A   D1N   A1P   T1    VSS  sky130_fd_pr__nfet_01v8 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9                  $ 80/1 in weak inversion, 0.23 to 0.43 mS; its flicker is divided by the gain ahead
XM1B   D1P   A1N   T1    VSS  sky130_fd_pr__nfet_01v8 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9                  $ matched
XM1T   T1    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16                    $ two units, 20 uA
XM1C   D1N   PC1   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16                  $ l = 0.35: the load's VSG stays under 1.1 V
XM1D   D1P   PC1   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16                  $ matched
XM1P   D1N   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=4 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ 0.7 uA bleed: pulls the output gate down when the pair is cut off, so a start with the outputs low recovers
XM1Q   D1P   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=4 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ matched
XM1E   O1PI  D1N   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.25 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74               $ l = 0.25: VSG 0.5 to 0.9 V leaves the pair its drain above 0.6 V at 1.62 V
XM1F   O1NI  D1P   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.25 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74               $ matched
XM1G   O1PI  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16                    $ two units: the biquads' DC offset current of about 20 uA a side
XM1H   O1NI  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16                    $ matched
XRZ1P  D1N   Z1P   VSS  sky130_fd_pr__res_high_po w=1.41 l=11.84                                                       $ 3 k with 1.4 pF: first amplifier 70 deg or more
XRZ1N  D1P   Z1N   VSS  sky130_fd_pr__res_high_po w=1.41 l=11.84                                                       $ matched
XCC1P  O1PI  Z1P   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3                                                            $ Miller
XCC1N  O1NI  Z1N   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3                                                            $ matched
* loop probes, the stability bench's injection points
VL1P   O1PI  O1P   0                                                                                                   $ loop probe, zero in operation
VL1N   O1NI  O1N   0                                                                                                   $ loop probe, zero in operation
IL1P   VSS   O1P   0                                                                                                   $ loop probe, zero in operation
IL1N   VSS   O1N   0                                                                                                   $ loop probe, zero in operation
* common-mode feedback
XRS1P  O1P   CM1   VSS  sky130_fd_pr__res_high_po w=1.41 l=433.97                                                      $ 100 k: ten times the output load
XRS1N  O1N   CM1   VSS  sky130_fd_pr__res_high_po w=1.41 l=433.97                                                      $ matched
XM1J   PC1   CM1   TC1   VSS  sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ 2/2: common-mode loop 65 deg or more
XM1K   VDD   VCM   TC1   VSS  sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ matched
XM1L   TC1   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ one unit
XM1M   PC1   PC1   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=1.87 nf=1 ad=0.542 as=0.542 pd=4.32 ps=4.32             $ 1.87 um: the loads carry half the tail and the bleed

* second biquad, Q 0.54, multiple feedback
XR4P   O1P   X2P   VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ R1 = 30 k: passband gain 1
XR4N   O1N   X2N   VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ matched to XR4P
XR6P   X2P   A2P   VSS  sky130_fd_pr__res_high_po w=1.41 l=64.06                                                       $ R3 = 15 k
XR6N   X2N   A2N   VSS  sky130_fd_pr__res_high_po w=1.41 l=64.06                                                       $ matched to XR6P
XR5P   X2P   OUTN  VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ R2 = 30 k
XR5N   X2N   OUTP  VSS  sky130_fd_pr__res_high_po w=1.41 l=129.34                                                      $ matched to XR5P
XC3a   X2P   X2N   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3                                                            $ C1 floating, 5.6 pF in four
XC3b   X2P   X2N   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3c   X2P   X2N   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3d   X2P   X2N   sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC4Pa  A2P   OUTN  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1                                                            $ C2 = 4.8 pF in three
XC4Na  A2N   OUTP  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1                                                            $ matched
XC4Pb  A2P   OUTN  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC4Nb  A2N   OUTP  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1                                                            $ matched
XC4Pc  A2P   OUTN  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC4Nc  A2N   OUTP  sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1                                                            $ matched

* second amplifier, as the first with a larger output stage
XM2A   D2N   A2P   T2    VSS  sky130_fd_pr__nfet_01v8 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9                  $ 80/1 in weak inversion, 0.23 to 0.43 mS; its flicker is divided by the gain ahead
XM2B   D2P   A2N   T2    VSS  sky130_fd_pr__nfet_01v8 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9                  $ matched
XM2T   T2    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74                  $ four units, 40 uA
XM2C   D2N   PC2   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74                 $ l = 0.35: the load's VSG stays under 1.1 V
XM2D   D2P   PC2   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74                 $ matched
XM2P   D2N   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=4 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ 0.7 uA bleed: pulls the output gate down when the pair is cut off, so a start with the outputs low recovers
XM2Q   D2P   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=4 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ matched
XM2E   OUTPI D2N   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.25 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9                 $ l = 0.25 as XM1E, 110 uA into the output load and the sink
XM2F   OUTNI D2P   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.25 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9                 $ matched
XM2G   OUTPI IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ one unit
XM2H   OUTNI IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ matched
XRZ2P  D2N   Z2P   VSS  sky130_fd_pr__res_high_po w=1.41 l=5.31                                                        $ 1.5 k with 1.3 pF: second amplifier 78 deg or more
XRZ2N  D2P   Z2N   VSS  sky130_fd_pr__res_high_po w=1.41 l=5.31                                                        $ matched
XCC2P  OUTPI Z2P   sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3                                                            $ Miller
XCC2N  OUTNI Z2N   sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3                                                            $ matched
* loop probes
VL2P   OUTPI OUTP  0                                                                                                   $ loop probe, zero in operation
VL2N   OUTNI OUTN  0                                                                                                   $ loop probe, zero in operation
IL2P   VSS   OUTP  0                                                                                                   $ loop probe, zero in operation
IL2N   VSS   OUTN  0                                                                                                   $ loop probe, zero in operation
* common-mode feedback
XRS2P  OUTP  CM2   VSS  sky130_fd_pr__res_high_po w=1.41 l=433.97                                                      $ 100 k: ten times the output load
XRS2N  OUTN  CM2   VSS  sky130_fd_pr__res_high_po w=1.41 l=433.97                                                      $ matched
XM2J   PC2   CM2   TC2   VSS  sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ 2/2: common-mode loop 65 deg or more
XM2K   VDD   VCM   TC2   VSS  sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ matched
XM2L   TC2   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ one unit
XM2M   PC2   PC2   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.35 w=1.93 nf=1 ad=0.56 as=0.56 pd=4.44 ps=4.44               $ 1.93 um: the loads carry half the tail and the bleed

* asleep: output gates and the PMOS line to VDD, outputs to VSS
XMU1P  D1N   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ asleep: output gate to VDD
XMU1N  D1P   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ matched
XMU2P  D2N   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ asleep: output gate to VDD
XMU2N  D2P   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ matched
XMUB   VBP   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ asleep: PMOS line to VDD
XMDP   OUTP  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ asleep: output to VSS
XMDN   OUTN  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ matched
.ends bbf
