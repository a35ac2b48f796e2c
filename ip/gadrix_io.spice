* ==================================================================================================
* gadrix_io.spice: the level shifters and the safe state of one channel
* ==================================================================================================
* A deck includes ip/shift_up.spice, ip/shift_down.spice, ip/vddd_good.spice and ip/hold_gate.spice
* along with this file (signoff supplies them as leaf cells). While GOOD or RDY is low, EN is low and
* the outputs hold the safe state: D = 127, T = 16, TEST_EN = 0.
.subckt gadrix_io C0 C1 C2 C3 C4 C5 C6 R0 R1 R2 R3 R4 TEN RDY HITL D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4
+ TEST_EN HIT VDDD VDD VSS

*** up-shifters
XUC0  C0   DS0  VDDD VDD VSS shift_up
XUC1  C1   DS1  VDDD VDD VSS shift_up
XUC2  C2   DS2  VDDD VDD VSS shift_up
XUC3  C3   DS3  VDDD VDD VSS shift_up
XUC4  C4   DS4  VDDD VDD VSS shift_up
XUC5  C5   DS5  VDDD VDD VSS shift_up
XUC6  C6   DS6  VDDD VDD VSS shift_up
XUR0  R0   TS0  VDDD VDD VSS shift_up
XUR1  R1   TS1  VDDD VDD VSS shift_up
XUR2  R2   TS2  VDDD VDD VSS shift_up
XUR3  R3   TS3  VDDD VDD VSS shift_up
XUR4  R4   TS4  VDDD VDD VSS shift_up
XUTEN TEN  TENS VDDD VDD VSS shift_up
XURDY RDY  RDYS VDDD VDD VSS shift_up

*** down-shifter
XDHIT HIT  HITL VDDD VDD VSS shift_down

*** VDDD-good detector
XGOOD VDDD GOOD VDD VSS vddd_good

*** enable
* EN = GOOD and RDY
XHEN  RDYS GOOD VSS EN   VDD VSS hold_gate

*** held outputs
* code bits safe high (127)
XHD0  DS0  EN   VDD D0   VDD VSS hold_gate
XHD1  DS1  EN   VDD D1   VDD VSS hold_gate
XHD2  DS2  EN   VDD D2   VDD VSS hold_gate
XHD3  DS3  EN   VDD D3   VDD VSS hold_gate
XHD4  DS4  EN   VDD D4   VDD VSS hold_gate
XHD5  DS5  EN   VDD D5   VDD VSS hold_gate
XHD6  DS6  EN   VDD D6   VDD VSS hold_gate
* trim bits safe at 16: T4 high, T0 to T3 low
XHT0  TS0  EN   VSS T0   VDD VSS hold_gate
XHT1  TS1  EN   VSS T1   VDD VSS hold_gate
XHT2  TS2  EN   VSS T2   VDD VSS hold_gate
XHT3  TS3  EN   VSS T3   VDD VSS hold_gate
XHT4  TS4  EN   VDD T4   VDD VSS hold_gate
* TEST_EN safe low
XHTEN TENS EN   VSS TEST_EN VDD VSS hold_gate
.ends gadrix_io
