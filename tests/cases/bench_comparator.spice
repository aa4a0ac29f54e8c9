* behavioural comparator for the bench tests: {win} rises above a threshold of {offset} V plus {slope} times the input common mode's move from 0.6 V less {memory} times the input difference held at 4.0 ns over 0.6 V, GS is at 1.6 V while CLK is low, the input plates carry 0.9 times the inputs and the input gates differ by 5 mV, and each held input is kicked by {kickp} or {kickn} A
.subckt comparator VDD VSS CLK INP INN REFP REFN VCM IBIAS OUTP OUTN
RBIAS IBIAS VSS 75k
RVCM VCM VSS 1meg
BWIN WINI VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) > {offset} + {slope}*((v(INP)+v(INN))/2 - 0.6) - {memory}*v(PREV,VSS)/0.6) ? v(VDD,VSS) : 0
BLOSE LOSEI VSS V = (v(CLK,VSS) > 0.6 && (v(INP)-v(INN)-v(REFP)+v(REFN)) <= {offset} + {slope}*((v(INP)+v(INN))/2 - 0.6) - {memory}*v(PREV,VSS)/0.6) ? v(VDD,VSS) : 0
* 25 kOhm into the bench's 20 fF loads crosses half supply 0.347 ns after the CLK rise
RWIN WINI {win} 25k
RLOSE LOSEI {lose} 25k
* DX falls by 40 mV/ns from 7.5 ns and DY stays at 0.6 V: common mode 0.632 V at 8.4 ns, 10 mV below its 7.9 ns value
BDX DX VSS V = 0.7 - 4e7*max(time - 7.5e-9, 0)
RDY1 VDD DY 1meg
RDY2 DY VSS 1meg
* Each held input takes two 0.5 ns current pulses into its 200 fF, at 6.3 ns and 7.0 ns, so only the binding hold sees the first
IKICKP VSS INP PWL(0 0 6.3n 0 6.301n {kickp} 6.8n {kickp} 6.801n 0 7.0n 0 7.001n {kickp} 7.5n {kickp} 7.501n 0)
IKICKN VSS INN PWL(0 0 6.3n 0 6.301n {kickn} 6.8n {kickn} 6.801n 0 7.0n 0 7.001n {kickn} 7.5n {kickn} 7.501n 0)
* PREV tracks the input difference until its switch opens at 4.0 ns, after the first decision and before the memory bench moves the input at 4.5 ns
BDIFF DIFF VSS V = v(INP)-v(INN)
VTRACK TRACK VSS PWL(0 1 4.0n 1 4.01n 0)
STRACK DIFF PREV TRACK VSS track
.model track sw vt=0.5 vh=0 ron=1 roff=1e15
CPREV PREV VSS 1p
BGS GS VSS V = v(CLK,VSS) < 0.6 ? 1.6 : 0
RGS GS VSS 1meg
BPINP PINP VSS V = 0.9*v(INP)
BPINN PINN VSS V = 0.9*v(INN)
VGINP GINP VSS 0.605
VGINN GINN VSS 0.6
.ends
