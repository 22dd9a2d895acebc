# Kauri register map

The controller has seven 16-bit registers on an APB3 port clocked by clk_ref. pready is tied high, so every access completes in the two APB cycles. A write is taken in its setup phase and written at the end of its access phase, so paddr, pwrite and pwdata must hold from the setup phase through the access phase, as APB3 requires. Addresses are byte addresses on paddr[5:0]. Unused bits and unused addresses read as zero, and writes to read-only registers are ignored.

At the reset values the sequencer waits for the bias, starts the DCO, runs the PVT and acquisition gears and enters tracking. Write div_preset = 10 before the first start, because the datasheet's cold lock and relock figures assume it. At the reset value of 0 the first divided edge after every release lands 3.1 to 4.1 ns after its reference edge. In model runs at tt, ss and ff (offline runs of the RTL with four restart phases and the controller's outputs 0 and 5 ns after their edge, on the plants that the model bench fitted in development runs of 0a56e6d, equal to those of CI 681bb3e) the loop still calibrated and locked from reset at 0, in up to 15.0 us at ff, but relocked after standby in 2.2 to 3.9 us, over the datasheet's 2 us.

## Registers

| Address | Name | Bits | Field | Reset | Access | Function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | 1 | RW | Runs the sequencer. Clearing it turns the bias, the DCO and the divider off |
| | | 1 | recal | 0 | W, reads 0 | Writing 1 restarts the calibration from the PVT gear |
| | | 2 | skip_cal | 0 | RW | Start from CODE_SET without calibrating (warm start) |
| | | 3 | open_loop | 0 | RW | Bank codes follow CODE_SET and the loop is open |
| | | 4 | sd_en | 1 | RW | Sigma-delta on the fractional bits of the tracking code. 0 rounds toward the correction instead |
| | | 5 | autorecal | 0 | RW | Re-enter the acquisition gear when lost is set |
| 0x04 | TRK_GAIN | 3:0 | kp | 2 | RW | Kp in 1/8 tracking LSB |
| | | 7:4 | ki | 8 | RW | Ki = 2^-ki. Values above 12 act as 12, and the halving schedule uses at most 8 |
| | | 11:8 | kp_wake | 4 | RW | Kp at the start of the halving schedule, in tracking LSB |
| | | 14:12 | k_wake | 2 | RW | Pull-in offset in acquisition codes, also used before each fine pass. 0 acts as 1 |
| 0x08 | GEAR | 2:0 | skip | 5 | RW | Coarse skip S = 2^skip cycles. Fine passes skip S/2 |
| | | 5:3 | window | 7 | RW | Coarse average W = 2^window cycles. Fine passes average W/2 |
| | | 9:6 | t_start | 10 | RW | Cycles from dco_en to the divider release |
| | | 12:10 | bias_wait | 7 | RW | Bias settling in units of 32 cycles (224 cycles, 2.24 us) |
| | | 15:13 | lock_timeout | 3 | RW | Timeout of 2^(lock_timeout + 8) cycles (2048 cycles, 20.5 us) |
| 0x0C | CODE_SET | 3:0 | pvt | 8 | RW | PVT code for a warm start or open loop |
| | | 8:4 | acq | 15 | RW | Acquisition code |
| | | 14:9 | trk | 32 | RW | Tracking code. A warm start also loads it into I with a zero fraction |
| 0x10 | DIV | 3:0 | div_preset | 0 | RW | Reset state of the divider chain. Each count delays the first divided edge after a release by one 1.6 GHz period. Write 10, which brings the first edge within about 0.65 ns of its reference edge at every corner, for the datasheet's relock time. The analog top releases the divider on the reference edge after div_rst_n rises, so this holds for any arrival of div_rst_n from 0.2 to 5 ns after its edge, the window that the controller's constraints allow. With bit 3 set the last stage starts high, so div also rises on the first q0 edge after the release and falls with the last stage, half a divided period before the first divided edge; the detector reads div only at reference edges |
| 0x14 | CODES | 3:0 | pvt | - | RO | PVT code as driven |
| | | 8:4 | acq | - | RO | Acquisition code as driven |
| | | 14:9 | trk | - | RO | Tracking code as driven |
| 0x18 | STATUS | 3:0 | state | 0 | RO | Sequencer state (table below) |
| | | 4 | lock | 0 | RO | Lock, asserted only in the tracking state |
| | | 5 | lost | 0 | RW1C | Loss of lock, sticky. It drives irq |
| | | 6 | cal_fail | 0 | RO | Calibration failed. Cleared when the bias wait of a new start ends, or by recal |
| | | 7 | slip | 0 | RW1C | A cycle slip was seen, sticky |
| | | 8 | timeout | 0 | RO | No lock within lock_timeout of the last start, wake or recalibration |
| | | 9 | saturation | 0 | RO | The tracking filter output or I sat at 0 or 63 in the last update |
| | | 10 | cal_valid | 0 | RO | Step 2 of tracking entry has completed since the last gear start |

## Sequencer states

| Code | State | Meaning |
|---|---|---|
| 0 | off | enable is clear |
| 1 | bias | Waiting bias_wait with bias_en high |
| 2 | start | dco_en high, waiting t_start |
| 3 | restart | Divider held in reset for two cycles, released on a reference edge |
| 4 | pvt_gear | PVT gear, coarse and fine passes |
| 5 | acq_gear | Acquisition gear, coarse and fine passes |
| 6 | pull_in | Tracking entry step 1 on the acquisition bank |
| 7 | p_pass | Tracking entry step 2, proportional pass on the tracking bank |
| 8 | halving | Tracking entry step 3, Kp halving schedule |
| 9 | track | PI at the normal gains |
| 10 | sleep | Standby, codes and I held |
| 11 | wake | dco_en high, waiting t_start |
| 12 | open | Open loop from CODE_SET |
| 13 | fail | Calibration failed, codes frozen |

## Notes

- A warm start (skip_cal) loads CODE_SET, marks the calibration valid and goes through tracking entry without step 2. A wake without a valid calibration reruns the whole calibration.
- lost can only be set after lock in the current tracking episode, so a wake or a pull-in never raises irq.
- The timeout bit does not stop the sequencer. Software decides whether to write recal.
- div_rst_n rises one reference edge before the divider starts, because the analog top takes it on the next rising edge of clk_ref. It falls, and resets the divider, at once.
- rst_n is asserted asynchronously and released through two flops on clk_ref, so the logic acts from the second reference edge after the release, and APB writes in those two cycles are lost.
- sleep is honoured in every state. In bias it holds, in start it turns the DCO off and restarts the t_start wait, and fail and open return to their own state on wake with the DCO and divider off in standby. Sleep takes priority over recal.
- A tracking pass whose mean sits at an end with one-sided decisions is never loaded into I. The first such pass reruns the acquisition gear, and a second in a row sets cal_fail.
- Auto-recalibration enters the acquisition gear exactly as a fresh calibration does, so the tracking pass always follows.
