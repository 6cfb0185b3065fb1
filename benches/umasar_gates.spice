* the converter with its logic as the synthesised gates on the kit's cell SPICE, for the decks
* where the logic's own timing or current is the figure
.subckt umasar_gates VDDA VSSA VDDD VSSD VINP VINN VREFT VCM VREFB CLK PD DLY1 DLY0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
xcore VDDA VSSA VDDD VSSD VINP VINN VREFT VCM VREFB CLK PD DLY1 DLY0
+ STB OUTP OUTN RDY GLOWP GLOWN CLKC
+ SWP_T8 SWP_T7 SWP_T6 SWP_T5 SWP_T4 SWP_T3 SWP_T2 SWP_T1 SWP_T0
+ SWP_B8 SWP_B7 SWP_B6 SWP_B5 SWP_B4 SWP_B3 SWP_B2 SWP_B1 SWP_B0
+ SWP_M8 SWP_M7 SWP_M6 SWP_M5 SWP_M4 SWP_M3 SWP_M2 SWP_M1 SWP_M0
+ SWN_T8 SWN_T7 SWN_T6 SWN_T5 SWN_T4 SWN_T3 SWN_T2 SWN_T1 SWN_T0
+ SWN_B8 SWN_B7 SWN_B6 SWN_B5 SWN_B4 SWN_B3 SWN_B2 SWN_B1 SWN_B0
+ SWN_M8 SWN_M7 SWN_M6 SWN_M5 SWN_M4 SWN_M3 SWN_M2 SWN_M1 SWN_M0 umasar_core
xsar CLK PD STB OUTP OUTN RDY GLOWP GLOWN CLKC
+ SWP_T8 SWP_T7 SWP_T6 SWP_T5 SWP_T4 SWP_T3 SWP_T2 SWP_T1 SWP_T0
+ SWP_B8 SWP_B7 SWP_B6 SWP_B5 SWP_B4 SWP_B3 SWP_B2 SWP_B1 SWP_B0
+ SWP_M8 SWP_M7 SWP_M6 SWP_M5 SWP_M4 SWP_M3 SWP_M2 SWP_M1 SWP_M0
+ SWN_T8 SWN_T7 SWN_T6 SWN_T5 SWN_T4 SWN_T3 SWN_T2 SWN_T1 SWN_T0
+ SWN_B8 SWN_B7 SWN_B6 SWN_B5 SWN_B4 SWN_B3 SWN_B2 SWN_B1 SWN_B0
+ SWN_M8 SWN_M7 SWN_M6 SWN_M5 SWN_M4 SWN_M3 SWN_M2 SWN_M1 SWN_M0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDDD VSSD umasar_sar_gates
.ends umasar_gates
