* ----------------------------------------------------------------------------
* mixer.spice : double-balanced Gilbert mixer with gated loads
* ----------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um x finger width for each finger side, pd = ps
* the matching perimeter; shared inner diffusions are counted once.

.subckt mixer VDD VSS RFP RFN LOP LON BBP BBN IB EN

* RF gate bias from a replica of one RF finger and its source resistor
* XMD runs at the RF pair's current density over XRRF, which has the
* resistance of XRSP for three of its eight fingers plus XMREP's, so the
* RF pair copies the line's 200 uA as about 0.5 mA a side through a
* resistor, with no tail device to hold in saturation.
XMD    IB   IB    SB  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ three RF fingers, diode: sets the RF gates
XRRF   SB   TE    VSS sky130_fd_pr__res_high_po w=2.85 l=3        $ 0.49 k at tt, XRSP's length at half its width: tracks it over the resistor corners
XCRF   IB   VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ RF bias decoupling, 0.8 pF

* LO gate bias from a replica of the load
* One RF finger sinks about a seventh of a load's current through six times
* its resistance, so the LO gates follow the baseband level down when the
* load drop grows with sheet resistance or with a low supply.
XRREP  VDD  LOB   VSS sky130_fd_pr__res_high_po w=0.69 l=9.9      $ 5.2 k at tt: LO gates 0.15 V above the baseband level, RF pair 93 mV clear of Vdsat at ss_cold
XMREP  LOB  IB    SB  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ replica sink, a fourth finger beside XMD
XCLO   LOB  VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ LO bias decoupling, 0.2 pF

* enable inverter for the header
XMIP   ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size: drives the header gate
XMIN   ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum size

* load header (R1): opens the load pair only while EN is high
XMH    HDR  ENB   VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=160 nf=32 ad=23.2 as=23.9 pd=182 ps=188 $ l = 0.35: 9 pA off at ff_hot against 2.4 uA at 0.15

* loads
XRLP   HDR  BBP   VSS sky130_fd_pr__res_high_po w=2.85 l=6.35     $ 0.86 k at tt with its heads: the 0.49 mA pair's drop keeps the baseband at 1.01 to 1.41 V
XRLN   HDR  BBN   VSS sky130_fd_pr__res_high_po w=2.85 l=6.35  $ matched to XRLP

* LO switching quad, AC-coupled
XCLP   LOP  GLP   sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ 0.2 pF, 10x the quad gate load
XCLN   LON  GLN   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matched to XCLP
XRGLP  LOB  GLP   VSS sky130_fd_pr__res_high_po w=0.69 l=41       $ 19.8 k at tt: corner 40 MHz
XRGLN  LOB  GLN   VSS sky130_fd_pr__res_high_po w=0.69 l=41  $ matched to XRGLP
XM3    BBP  GLP   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5 $ wide for a low VGS: switches fully at 0.4 V LO peak
XM4    BBN  GLN   DP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM5    BBN  GLP   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3
XM6    BBP  GLN   DN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=12.3 ps=18.5  $ matched to XM3

* RF pair, AC-coupled, degenerated to the enable
XCRP   RFP  GRP   sky130_fd_pr__cap_mim_m3_1 w=20 l=20             $ 0.8 pF, 10x the RF gate load
XCRN   RFN  GRN   sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ matched to XCRP
XRGRP  IB   GRP   VSS sky130_fd_pr__res_high_po w=0.69 l=20       $ 9.9 k at tt: tau 8 ns with the gate side
XRGRN  IB   GRN   VSS sky130_fd_pr__res_high_po w=0.69 l=20  $ matched to XRGRP
XM1    DP   GRP   SP  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ RF pair at 0.49 mA a side at tt, linearised by XRSP
XM2    DN   GRN   SN  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52  $ matched to XM1
XRSP   SP   TE    VSS sky130_fd_pr__res_high_po w=5.73 l=3        $ 0.24 k at tt in place of a tail: 0.12 V drop, no Vdsat to keep
XRSN   SN   TE    VSS sky130_fd_pr__res_high_po w=5.73 l=3  $ matched to XRSP

* enable
XMEN   TE   EN    VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=9.4 pd=70 ps=76   $ enable, 15 mV in triode

* estimated wire loads
CWP    BBP  VSS  20f
CWN    BBN  VSS  20f
CWDP   DP   VSS  10f
CWDN   DN   VSS  10f
CWSP   SP   VSS  10f
CWSN   SN   VSS  10f
.ends mixer
