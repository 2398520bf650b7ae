* ----------------------------------------------------------------------------
* preamp.spice : differential pre-amplifier, single-ended to differential
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.include coil.spice

.subckt preamp VDD VSS IN OUTP OUTN IB EN

* bias: the IB node is the gate bias, 0.5 V above the tail diode
XRG    IB   TB    VSS sky130_fd_pr__res_high_po w=0.69 l=20.1     $ 10.0 k at tt with its heads: tail VDS 0.39 V, out of triode
XMD    TB   TB    VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ tail diode, one finger of the tail
XCB    IB   VSS   sky130_fd_pr__cap_mim_m3_1 w=14 l=14             $ 0.4 pF: quiet gate bias

* input side: AC coupling from the LNA tank
XCIN   IN   G1    sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ 0.8 pF, 8x the gate load
XRG1   IB   G1    VSS sky130_fd_pr__res_high_po w=0.69 l=20.1     $ 10.0 k at tt with its heads: tau 9 ns

* reference side: gate at AC ground, biased through 1.7 k
XCG2   G2   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 1.8 pF: AC ground at 2.4 GHz
XRG2   IB   G2    VSS sky130_fd_pr__res_high_po w=1.41 l=6.3      $ 1.73 k at tt with its heads: at most 2 k, tau 3 ns

* pair
XM1    OUTN G1    TL  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52   $ gm 11 mS at 1.0 mA
XM2    OUTP G2    TL  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ matched to XM1

* tail, its gate held at AC ground, and its enable
XCTB1  TB   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 3.6 pF in two: without them the tail's Cgd
XCTB2  TB   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ moves its gate and the pair loses balance
XMT    TL   TB    TE  VSS sky130_fd_pr__nfet_01v8 l=0.3 w=300 nf=60 ad=43.5 as=44.9 pd=341 ps=347 $ 2.0 mA at tt: 60 fingers of the diode's, less drain C on TL
XMEN   TE   EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=12.3 pd=92 ps=98  $ enable, 20 mV in triode

* resonant tail: the coil tunes out the tail node's capacitance at 2.44 GHz
XLT    TL   TC    coil l=20n  $ resonates the tail node near 2.44 GHz: high tail impedance for balance
XCTC1  TC   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 3.6 pF in two, an AC short below the coil
XCTC2  TC   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ as XCTC1

* tanks
* The tank capacitors float between the outputs, so only the differential mode
* resonates at 2.44 GHz. Common mode sees little more than the coils (74 ohm a side
* at tt, against 440 ohm differential), and the common-mode current that the tail
* lets through hardly reaches the mixers.
XLP    VDD  OUTP  coil l=4n                                        $ Rp about 600 ohm
XLN    VDD  OUTN  coil l=4n  $ matched to XLP
XCTA   OUTP OUTN  sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4         $ 0.45 pF together: gain peak at 2.448 GHz at tt with both mixers
XCTB   OUTN OUTP  sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4         $ antiparallel to XCTA: one bottom plate on each output

* estimated wire loads
CWP    OUTP VSS  30f
CWN    OUTN VSS  30f
CWT    TL   VSS  15f
.ends preamp
