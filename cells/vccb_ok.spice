* vccb_ok: the bias supply's presence detector on the calibration's enable.
* The DAC's unit current is (VCCB - V_GS) / R0 (bias_dac), so a search that runs while VCCB is
* still ramping keeps bits against a replica current that is too low and holds a code that is
* too high (en_ramp, tt, 2026-12-22 23:53 UTC, before this cell: code 56 against 44, err 25.6 %).
* ENO = ENI AND (VCCB present): the search is held until VCCB has passed the trip point and the
* delay below, and a dip of VCCB below it drops ENO, which clears the SAR (asynchronously, as EN
* low does) and starts the search again once VCCB is back.
*   trip: S = VCCB x R2 / (R1 + R2) = 0.36 VCCB reaches the and2's input threshold (~VDDL/2):
*         VCCB ~1.7 V at tt; at the low supply (2.375 V) S = 0.86 V, 0.2 V above the threshold
*   delay: R1 || R2 = 115 kohm x 3 pF -> tau ~0.35 us, so after a fast ramp ENO rises ~0.4 us
*         after VCCB has arrived, and the first bit is decided ~0.3 us later (the SAR's
*         synchroniser and preset): ~0.7 us after the ramp, as the cal bench's EN at 0.93 us
*   S stays below 0.95 V at VCCB = 2.625 V, under the lv gate's rating with VDDL at 0 (VCCB first)
* A ramp slower than ~0.4 us from the trip point to within 5 % of VCCB's final value is not
* covered: the datasheet states EN's timing for it (raise EN once VCCB is within 5 %, or drop and
* raise it again).
.subckt vccb_ok ENI ENO VCCB VDDL GND
XR1 VCCB S GND rhigh w=0.5u l=99u          ; ~320 kohm (rhigh ~3.2 kohm/um at w=0.5u, as XRZ in bias_dac)
XR2 S GND GND rhigh w=0.5u l=56u           ; ~180 kohm: the same material, so the ratio holds over corners; 5 uA, 12.5 uW from VCCB
XCS S GND cap_cmim w=44.7u l=44.7u         ; ~3 pF MIM (1.5 fF/um^2): the delay, and a filter against VCCB's ripple
XAND ENO ENI S VDDL GND sg13g2_and2_1      ; EN AND VCCB-present, on VDDL like the EN receiver before it
CWS S GND 5f                               ; ~50 um from the divider to the gate
.ends vccb_ok
