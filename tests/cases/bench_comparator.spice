* behavioural comparator for the threshold-search tests: {win} rises above an offset of {offset} V
.subckt comparator VDD VSS CLK INP INN REFP REFN VCM IBIAS OUTP OUTN
RBIAS IBIAS VSS 75k
RVCM VCM VSS 1meg
BWIN {win} VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) > {offset}) ? v(VDD,VSS) : 0
BLOSE {lose} VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) <= {offset}) ? v(VDD,VSS) : 0
.ends
