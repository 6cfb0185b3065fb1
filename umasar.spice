* analog core: every block but the logic
.subckt umasar_core VDDA VSSA VDDD VSSD VINP VINN VREFT VCM VREFB CLK PD DLY1 DLY0
+ STB OUTP OUTN RDY GLOWP GLOWN CLKC
+ SWP_T8 SWP_T7 SWP_T6 SWP_T5 SWP_T4 SWP_T3 SWP_T2 SWP_T1 SWP_T0
+ SWP_B8 SWP_B7 SWP_B6 SWP_B5 SWP_B4 SWP_B3 SWP_B2 SWP_B1 SWP_B0
+ SWP_M8 SWP_M7 SWP_M6 SWP_M5 SWP_M4 SWP_M3 SWP_M2 SWP_M1 SWP_M0
+ SWN_T8 SWN_T7 SWN_T6 SWN_T5 SWN_T4 SWN_T3 SWN_T2 SWN_T1 SWN_T0
+ SWN_B8 SWN_B7 SWN_B6 SWN_B5 SWN_B4 SWN_B3 SWN_B2 SWN_B1 SWN_B0
+ SWN_M8 SWN_M7 SWN_M6 SWN_M5 SWN_M4 SWN_M3 SWN_M2 SWN_M1 SWN_M0

* sampling switches
xbootp VINP TOPP CLK PD GLOWP VCMB VDDA VSSA umasar_boot
xbootn VINN TOPN CLK PD GLOWN VCMB VDDA VSSA umasar_boot

* capacitor arrays
xcdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCMB VSSA umasar_cdac

* bottom-plate switches, p side
xswp8 BP8 VREFT VREFB VCMB SWP_T8 SWP_B8 SWP_M8 VDDD VSSD VSSA umasar_swtri_256
xswp7 BP7 VREFT VREFB VCMB SWP_T7 SWP_B7 SWP_M7 VDDD VSSD VSSA umasar_swtri_128
xswp6 BP6 VREFT VREFB VCMB SWP_T6 SWP_B6 SWP_M6 VDDD VSSD VSSA umasar_swtri_128
xswp5 BP5 VREFT VREFB VCMB SWP_T5 SWP_B5 SWP_M5 VDDD VSSD VSSA umasar_swtri_128
xswp4 BP4 VREFT VREFB VCMB SWP_T4 SWP_B4 SWP_M4 VDDD VSSD VSSA umasar_swtri_16
xswp3 BP3 VREFT VREFB VCMB SWP_T3 SWP_B3 SWP_M3 VDDD VSSD VSSA umasar_swtri_16
xswp2 BP2 VREFT VREFB VCMB SWP_T2 SWP_B2 SWP_M2 VDDD VSSD VSSA umasar_swtri_16
xswp1 BP1 VREFT VREFB VCMB SWP_T1 SWP_B1 SWP_M1 VDDD VSSD VSSA umasar_swtri_16
xswp0 BP0 VREFT VREFB VCMB SWP_T0 SWP_B0 SWP_M0 VDDD VSSD VSSA umasar_swtri_16

* bottom-plate switches, n side
xswn8 BN8 VREFT VREFB VCMB SWN_T8 SWN_B8 SWN_M8 VDDD VSSD VSSA umasar_swtri_256
xswn7 BN7 VREFT VREFB VCMB SWN_T7 SWN_B7 SWN_M7 VDDD VSSD VSSA umasar_swtri_128
xswn6 BN6 VREFT VREFB VCMB SWN_T6 SWN_B6 SWN_M6 VDDD VSSD VSSA umasar_swtri_128
xswn5 BN5 VREFT VREFB VCMB SWN_T5 SWN_B5 SWN_M5 VDDD VSSD VSSA umasar_swtri_128
xswn4 BN4 VREFT VREFB VCMB SWN_T4 SWN_B4 SWN_M4 VDDD VSSD VSSA umasar_swtri_16
xswn3 BN3 VREFT VREFB VCMB SWN_T3 SWN_B3 SWN_M3 VDDD VSSD VSSA umasar_swtri_16
xswn2 BN2 VREFT VREFB VCMB SWN_T2 SWN_B2 SWN_M2 VDDD VSSD VSSA umasar_swtri_16
xswn1 BN1 VREFT VREFB VCMB SWN_T1 SWN_B1 SWN_M1 VDDD VSSD VSSA umasar_swtri_16
xswn0 BN0 VREFT VREFB VCMB SWN_T0 SWN_B0 SWN_M0 VDDD VSSD VSSA umasar_swtri_16

* comparator and ready strobe
xcomp TOPP TOPN CLKC PD OUTP OUTN RDY VDDA VSSA umasar_comp
xdelay RDY STB DLY1 DLY0 IBDLY PD VDDA VSSA umasar_delay

* references
xbias PD IBVCM IBDLY VDDA VSSA umasar_bias
* the buffer closes its loop here, so that the loop bench can break it
xvcmbuf VCM VCMB VCMB IBVCM PD VDDA VSSA umasar_vcmbuf

* estimated wire loads of the long nets, not devices
cwvcmb VCMB VSSA 150f
cwvreft VREFT VSSA 200f
cwvrefb VREFB VSSA 200f
cwstb STB VSSA 10f
cwclkc CLKC VSSA 10f
.ends umasar_core

* umasar top level
.subckt umasar VDDA VSSA VDDD VSSD VINP VINN VREFT VCM VREFB CLK PD DLY1 DLY0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
xcore VDDA VSSA VDDD VSSD VINP VINN VREFT VCM VREFB CLK PD DLY1 DLY0
+ STB OUTP OUTN RDY GLOWP GLOWN CLKC
+ SWP_T8 SWP_T7 SWP_T6 SWP_T5 SWP_T4 SWP_T3 SWP_T2 SWP_T1 SWP_T0
+ SWP_B8 SWP_B7 SWP_B6 SWP_B5 SWP_B4 SWP_B3 SWP_B2 SWP_B1 SWP_B0
+ SWP_M8 SWP_M7 SWP_M6 SWP_M5 SWP_M4 SWP_M3 SWP_M2 SWP_M1 SWP_M0
+ SWN_T8 SWN_T7 SWN_T6 SWN_T5 SWN_T4 SWN_T3 SWN_T2 SWN_T1 SWN_T0
+ SWN_B8 SWN_B7 SWN_B6 SWN_B5 SWN_B4 SWN_B3 SWN_B2 SWN_B1 SWN_B0
+ SWN_M8 SWN_M7 SWN_M6 SWN_M5 SWN_M4 SWN_M3 SWN_M2 SWN_M1 SWN_M0 umasar_core

* logic
xsar CLK PD STB OUTP OUTN RDY GLOWP GLOWN CLKC
+ SWP_T8 SWP_T7 SWP_T6 SWP_T5 SWP_T4 SWP_T3 SWP_T2 SWP_T1 SWP_T0
+ SWP_B8 SWP_B7 SWP_B6 SWP_B5 SWP_B4 SWP_B3 SWP_B2 SWP_B1 SWP_B0
+ SWP_M8 SWP_M7 SWP_M6 SWP_M5 SWP_M4 SWP_M3 SWP_M2 SWP_M1 SWP_M0
+ SWN_T8 SWN_T7 SWN_T6 SWN_T5 SWN_T4 SWN_T3 SWN_T2 SWN_T1 SWN_T0
+ SWN_B8 SWN_B7 SWN_B6 SWN_B5 SWN_B4 SWN_B3 SWN_B2 SWN_B1 SWN_B0
+ SWN_M8 SWN_M7 SWN_M6 SWN_M5 SWN_M4 SWN_M3 SWN_M2 SWN_M1 SWN_M0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDDD VSSD umasar_sar

.ends umasar
