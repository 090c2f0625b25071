* tdac_core: the analog core of tdac, wiring only.
* Ports: VDD VSS IREF T0 T1 T2 T3 D0..D7 PHI MUXEN VHOLD ATEST.
* The blocks as the architecture draws them: tdac_ref biases tdac_array; tdac_drv turns D[7:0]
* into switch drive; the array steers into tdac_load at the DAC node IOUT; tdac_sh samples IOUT
* onto C_H (VHOLD) while PHI is high; tdac_mux puts IOUT on ATEST while MUXEN is high.
* Capacitors named CW* are estimated wire loads of the routing between blocks (the drawn array's
* own wiring comes from its extraction).
.subckt tdac_core VDD VSS IREF T0 T1 T2 T3 D0 D1 D2 D3 D4 D5 D6 D7 PHI MUXEN VHOLD ATEST
Xref VDD VSS IREF T0 T1 T2 T3 VBP VBC tdac_ref
Xdrv VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7
+ SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 tdac_drv
Xarr VDD VSS VBP VBC SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7
+ SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 IOUT tdac_array
Xload IOUT VSS tdac_load
Xsh VDD VSS IOUT PHI VHOLD tdac_sh
Xmux VDD VSS IOUT MUXEN ATEST tdac_mux
* estimated wire loads outside the drawn array (its extraction carries those inside it; the
* 30-die sweep, which reads the array's schematic, sees only these): ~100 um of metal 2/3 each at
* about 0.2 fF/um from the array's edge to the blocks around it
* IOUT: to the load, S/H and mux
CWIOUT IOUT VSS 20f
* bias rails from tdac_ref
CWVBP VBP VSS 20f
CWVBC VBC VSS 20f
* switch gate lines from tdac_drv
CWSW0 SW0 VSS 20f
CWSWB0 SWB0 VSS 20f
CWSW1 SW1 VSS 20f
CWSWB1 SWB1 VSS 20f
CWSW2 SW2 VSS 20f
CWSWB2 SWB2 VSS 20f
CWSW3 SW3 VSS 20f
CWSWB3 SWB3 VSS 20f
CWSW4 SW4 VSS 20f
CWSWB4 SWB4 VSS 20f
CWSW5 SW5 VSS 20f
CWSWB5 SWB5 VSS 20f
CWSW6 SW6 VSS 20f
CWSWB6 SWB6 VSS 20f
CWSW7 SW7 VSS 20f
CWSWB7 SWB7 VSS 20f
* S/H output to the comparator (~50 um) and PHI, MUXEN from the logic (~100 um)
CWVHOLD VHOLD VSS 10f
CWPHI PHI VSS 20f
CWMUXEN MUXEN VSS 20f
.ends tdac_core
