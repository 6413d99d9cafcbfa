sar_logic two conversion frames at the transistor level
* ==============================================================================
* logic_frame.sp    Two SAR frames on the synthesised logic netlist
* ==============================================================================

.include build/logic/sar_logic.spice

* ==============================================================================
* Supplies
* ==============================================================================

Vdvdd dvdd 0 {dvdd}
Vvss  vss  0 0

* ==============================================================================
* Inputs through kit buffers
* ==============================================================================

* Rising clock edges at 10 ns + k x 20 ns. Reset releases at 15 ns, start is
* taken at 50 ns and held, so frame 1 runs from 50 ns and frame 2 from 250 ns.
Vclk      clk_src      0 PULSE(0 {dvdd} 10n 100p 100p 9.9n 20n)
Vreset    reset_src    0 PWL(0 {dvdd} 15n {dvdd} 15.1n 0)
Vstart    start_src    0 PWL(0 0 35n 0 35.1n {dvdd} 435n {dvdd} 435.1n 0)
Vtest     test_src     0 0

* Comparator decisions, 3 ns after each falling clock edge of clocks 2 to 9
* Frame 1 is 0xB2 (178) and frame 2 is 0x4D (77), so every bit toggles.
Vdecision decision_src 0 PWL(
+ 0     0       103n  0       103.1n {dvdd}  123n  {dvdd}  123.1n 0
+ 143n  0       143.1n {dvdd} 183n  {dvdd}  183.1n 0       223n  0
+ 223.1n {dvdd} 243n  {dvdd}  243.1n 0      323n  0       323.1n {dvdd}
+ 343n  {dvdd}  343.1n 0      383n  0       383.1n {dvdd}  423n  {dvdd}
+ 423.1n 0      443n  0       443.1n {dvdd})

Xclk      clk      clk_src      dvdd vss sg13g2_buf_1
Xreset    reset    reset_src    dvdd vss sg13g2_buf_1
Xstart    start    start_src    dvdd vss sg13g2_buf_1
Xtest     test     test_src     dvdd vss sg13g2_buf_1
Xdecision decision decision_src dvdd vss sg13g2_buf_1

* ==============================================================================
* Logic under test
* ==============================================================================

Xlogic clk start reset test decision sample cmp_clk
+ en6 en5 en4 en3 en2 en1 en0
+ dir6 dir5 dir4 dir3 dir2 dir1 dir0
+ dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done dvdd vss sar_logic

* ==============================================================================
* Loads
* ==============================================================================

* Estimated input capacitance of the next stages: DAC driver inputs on en, dir
* and dirn, the comparator clock, the bootstrap switch control, output pins.
Cen6  en6  0 10f
Cen5  en5  0 10f
Cen4  en4  0 10f
Cen3  en3  0 10f
Cen2  en2  0 10f
Cen1  en1  0 10f
Cen0  en0  0 10f
Cdir6 dir6 0 10f
Cdir5 dir5 0 10f
Cdir4 dir4 0 10f
Cdir3 dir3 0 10f
Cdir2 dir2 0 10f
Cdir1 dir1 0 10f
Cdir0 dir0 0 10f
Cdrn6 dirn6 0 10f
Cdrn5 dirn5 0 10f
Cdrn4 dirn4 0 10f
Cdrn3 dirn3 0 10f
Cdrn2 dirn2 0 10f
Cdrn1 dirn1 0 10f
Cdrn0 dirn0 0 10f
Ccmp  cmp_clk 0 20f
Csmp  sample  0 10f
Ccd7  code7 0 10f
Ccd6  code6 0 10f
Ccd5  code5 0 10f
Ccd4  code4 0 10f
Ccd3  code3 0 10f
Ccd2  code2 0 10f
Ccd1  code1 0 10f
Ccd0  code0 0 10f
Cdone done  0 10f

* ==============================================================================
* Run and figures
* ==============================================================================

.control
* CPU time of this ngspice process comes from its kernel accounting in 10 ms
* ticks, once after loading and once at the end.
save v(dvdd) v(clk) v(cmp_clk) v(sample) v(en6) v(en0) v(done)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
shell python3 -c "f = open('/proc/$$/stat').read().split(); print(); print('setup_cpu_s', '=', round((int(f[13]) + int(f[14])) / 100, 2))"
tran 1n 480n

let half = mean(v(dvdd)) / 2

* Edge counts on every time point of the run
* The comparator clock must fall exactly eight times a frame, and done and
* sample must pulse once a frame.
let points = length(v(cmp_clk))
let cmp_high = v(cmp_clk) gt half
let cmp_falls = mean(cmp_high[0,points-2] gt cmp_high[1,points-1]) * (points - 1)
let done_high = v(done) gt half
let done_pulses = mean(done_high[1,points-1] gt done_high[0,points-2]) * (points - 1)
let sample_high = v(sample) gt half
let sample_pulses = mean(sample_high[1,points-1] gt sample_high[0,points-2]) * (points - 1)
print cmp_falls
print done_pulses
print sample_pulses

* Codes, read 15 ns into the clock after each frame
* linearize puts the samples on the 1 ns grid of the tran step, so index 265
* is 265 ns.
linearize v(dvdd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let half = mean(v(dvdd)) / 2
let code_frame1 = 128*(v(code7)[265] gt half) + 64*(v(code6)[265] gt half) + 32*(v(code5)[265] gt half) + 16*(v(code4)[265] gt half) + 8*(v(code3)[265] gt half) + 4*(v(code2)[265] gt half) + 2*(v(code1)[265] gt half) + (v(code0)[265] gt half)
let code_frame2 = 128*(v(code7)[465] gt half) + 64*(v(code6)[465] gt half) + 32*(v(code5)[465] gt half) + 16*(v(code4)[465] gt half) + 8*(v(code3)[465] gt half) + 4*(v(code2)[465] gt half) + 2*(v(code1)[465] gt half) + (v(code0)[465] gt half)
let code_errors = (code_frame1 ne 178) + (code_frame2 ne 77)
print code_frame1
print code_frame2
print code_errors

shell python3 -c "f = open('/proc/$$/stat').read().split(); print(); print('cpu_s', '=', round((int(f[13]) + int(f[14])) / 100, 2))"
.endc

.end
