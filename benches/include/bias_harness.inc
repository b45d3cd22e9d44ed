* bias_harness.inc: the bias side of an RF bench (owner: bias). Include it after the deck's
* title; it needs {vdd} and {vddl} (signoff supplies both) and the listed cells bias_dac and
* comparator. It leaves vb1, vb2 and vcca for the deck's lna and ends with no .control.
*   nodes: vcca vccb vddl (die rails, each behind its pin model), vb1 vb2 (bias lines), vrep iref
*          (replica sense and reference, the comparator's INN and INP), cmp_out (buffered decision)
*   sources the trim search alters: vtc5..vtc0 (code bits), vtdone (DONE), 0 or VDDL each
*   reference: itref, 100 uA sunk out of IREF (the bench reference current)

* ---- supplies: each board source feeds its die rail through the stated pin model (0.5 nH and
* 0.5 ohm, benches/include/supply_pin.inc; DR-14); vddl_src is read by the trim search
.include benches/include/supply_pin.inc
vsa vcca_src 0 {vdd}
xpa vcca_src vcca supply_pin
vsb vccb_src 0 {vdd}
xpb vccb_src vccb supply_pin
vsl vddl_src 0 {vddl}
xpl vddl_src vddl supply_pin

* ---- the bench reference: 100 uA out of the IREF pin
itref iref 0 100u

* ---- code and DONE: one DC source a bit, 1 kohm into a kit stdcell buffer on VDDL
vtc5 tc5 0 0
vtc4 tc4 0 0
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vtdone tdone 0 0
rtc5 tc5 tc5r 1k
rtc4 tc4 tc4r 1k
rtc3 tc3 tc3r 1k
rtc2 tc2 tc2r 1k
rtc1 tc1 tc1r 1k
rtc0 tc0 tc0r 1k
rtdone tdone tdoner 1k
xbd5 d5 tc5r vddl 0 sg13g2_buf_1
xbd4 d4 tc4r vddl 0 sg13g2_buf_1
xbd3 d3 tc3r vddl 0 sg13g2_buf_1
xbd2 d2 tc2r vddl 0 sg13g2_buf_1
xbd1 d1 tc1r vddl 0 sg13g2_buf_1
xbd0 d0 tc0r vddl 0 sg13g2_buf_1
xbdn done tdoner vddl 0 sg13g2_buf_1

* ---- clock: starts high (latch in reset), falls once at 20 ns with 0.2 ns edges, through
* 50 ohm and a stdcell buffer into the comparator's CLK
vtclk tclk 0 pulse({vddl} 0 20n 0.2n 0.2n 1u 2u)
rtclk tclk tclkr 50
xbclk clk_cmp tclkr vddl 0 sg13g2_buf_1

* ---- the bias block and the comparator: INP = IREF (VREF), INN = VREP
xbias d5 d4 d3 d2 d1 d0 done vrep iref vb1 vb2 vccb vddl 0 bias_dac
xcmp iref vrep clk_cmp cmp_raw vddl 0 comparator
* the comparator's OUT into a stdcell buffer: cmp_out = 1 when the replica exceeds the reference
xbcmp cmp_out cmp_raw vddl 0 sg13g2_buf_1
