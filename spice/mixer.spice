* ----------------------------------------------------------------------------
* mixer.spice : double-balanced Gilbert mixer with gated loads
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.subckt mixer VDD VSS RFP RFN LOP LON BBP BBN IB EN

* local bias string, fed only by IB (off asleep)
* IB node is the LO gate bias (about 1.3 V), then RF gate bias (about 1.0 V), then the tail diode
XRRF   IB   RFB   VSS sky130_fd_pr__res_high_po w=1 l=11          $ 4 k at 50 uA: LO gates 0.2 V above RF gates
XRTB   RFB  TB    VSS sky130_fd_pr__res_high_po w=1 l=20          $ 7 k: RF gates 0.35 V above the tail diode
XMD    TB   TB    VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ tail diode, one finger of the tail
XCLO   IB   VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ LO bias decoupling, 0.2 pF
XCRF   RFB  VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ RF bias decoupling, 0.2 pF

* enable inverter for the header
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter, minimum size: drives the header gate
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ enable inverter, minimum size

* load header (R1): opens the load pair only while EN is high
XMH    HDR  ENB   VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=160 nf=32 ad=23.2 as=23.9 pd=182 ps=188 $ l = 0.35: 9 pA off at ff_hot against 2.4 uA at 0.15

* loads
XRLP   HDR  BBP   VSS sky130_fd_pr__res_high_po w=2 l=6           $ 1.2 k: gain 2/pi gm RL with 0.7 V drop
XRLN   HDR  BBN   VSS sky130_fd_pr__res_high_po w=2 l=6  $ matched to XRLP

* LO switching quad, AC-coupled, biased from the IB node
XCLP   LOP  GLP   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ 0.2 pF, 10x the quad gate load
XCLN   LON  GLN   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matched to XCLP
XRGLP  IB   GLP   VSS sky130_fd_pr__res_high_po w=1 l=60           $ 20 k: corner 40 MHz, tau 4 ns
XRGLN  IB   GLN   VSS sky130_fd_pr__res_high_po w=1 l=60  $ matched to XRGLP
XM3    BBP  GLP   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5 $ wide for a low VGS: switches fully at 0.4 V LO peak
XM4    BBN  GLN   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM5    BBN  GLP   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM6    BBP  GLN   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3

* RF pair, AC-coupled, biased from RFB
XCRP   RFP  GRP   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ 0.8 pF, 10x the RF gate load
XCRN   RFN  GRN   sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ matched to XCRP
XRGRP  RFB  GRP   VSS sky130_fd_pr__res_high_po w=1 l=30          $ 10 k: tau 8 ns with the 0.8 pF of the gate side
XRGRN  RFB  GRN   VSS sky130_fd_pr__res_high_po w=1 l=30  $ matched to XRGRP
XM1    DP   GRP   TL  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52   $ near weak inversion for gm/Id about 13
XM2    DN   GRN   TL  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ matched to XM1

* tail and its enable
XMT    TL   TB    TE  VSS sky130_fd_pr__nfet_01v8 l=0.3 w=170 nf=34 ad=24.7 as=25.4 pd=194 ps=200 $ 1.0 mA: 34 fingers of the diode's, at a lower VDS
XMEN   TE   EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52   $ enable, 20 mV in triode

* estimated wire loads
CWP    BBP  VSS  20f
CWN    BBN  VSS  20f
CWDP   DP   VSS  10f
CWDN   DN   VSS  10f
.ends mixer
