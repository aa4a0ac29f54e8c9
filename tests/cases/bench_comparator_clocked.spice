* behavioural comparator for the clocked memory bench tests: {win} rises above a threshold of {offset} V less {memory} times the input difference of the previous compare phase over 0.6 V, GR rises by 1 mV/ns from 0.7 V at time 0, the input gates differ by 5 mV, and each held input takes {kickp} or {kickn} A while CLK is high
.subckt comparator VDD VSS CLK INP INN REFP REFN VCM IBIAS OUTP OUTN
RBIAS IBIAS VSS 75k
RVCM VCM VSS 1meg
BWIN WINI VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) > {offset} - {memory}*v(PREV,VSS)/0.6) ? v(VDD,VSS) : 0
BLOSE LOSEI VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) <= {offset} - {memory}*v(PREV,VSS)/0.6) ? v(VDD,VSS) : 0
* 25 kOhm into the bench's 20 fF loads crosses half supply 0.347 ns after the condition turns true
RWIN WINI {win} 25k
RLOSE LOSEI {lose} 25k
* PREV holds the input difference at the end of the previous compare phase: MAST tracks it while CLK is high, PREV tracks a buffered copy of MAST while CLK is low
BDIFF DIFF VSS V = v(INP)-v(INN)
BCLKN CLKN VSS V = v(VDD,VSS) - v(CLK,VSS)
SMAST DIFF MAST CLK VSS track
BMASTB MASTB VSS V = v(MAST)
SPREV MASTB PREV CLKN VSS track
.model track sw vt=0.6 vh=0 ron=1 roff=1e15
CMAST MAST VSS 1p
CPREV PREV VSS 1p
BGR GR VSS V = 0.7 + 1e6*time
RGR GR VSS 1meg
VGINP GINP VSS 0.605
VGINN GINN VSS 0.6
BKICKP VSS INP I = v(CLK,VSS) > 0.6 ? {kickp} : 0
BKICKN VSS INN I = v(CLK,VSS) > 0.6 ? {kickn} : 0
.ends
