* ----------------------------------------------------------------------------
* macro_bench.inc : macro with its pin loads and sources
* ----------------------------------------------------------------------------
* Shared by the decks that run the sequencer, which set CLK and PD, the tune
* sources, seq_model and the parameters below. Sources and loads are those of
* rx_bench.inc.

* supply
VDD    vdd       0         {vdd}

* macro
XMACRO vdd 0 rfin ip in qp qn vtc vtf iref clk pd ready ready_bb            pudu_rx vdd={vdd}

* pin loads
RLIP   ip        0         10k
CLIP   ip        0         1p
RLIN   in        0         10k
CLIN   in        0         1p
RLQP   qp        0         10k
CLQP   qp        0         1p
RLQN   qn        0         10k
CLQN   qn        0         1p
CWRDY  ready     0         20f
CWRBB  ready_bb  0         20f

* RF port: 50 ohm, -50 dBm available (2 mV EMF peak), tone from t_rf
VRF    rfsrc     0         DC 0 SIN(0 {arf} {frf} {t_rf})
RRF    rfsrc     rfin      50

* reference current: iref_dc in the operating point, 20 uA from t_iref
IREF   vdd       iref      PWL(0 {iref_dc} {t_iref} {iref_dc} {t_iref+1n} 20u)

* tune pins through 1 kohm
RVTC   vtc_src   vtc       1k
RVTF   vtf_src   vtf       1k

* The start-up noise across the tanks is added by the deck's writer (meas/rx.py),
* windowed around EN_VCO's edge and seeded by the run.
