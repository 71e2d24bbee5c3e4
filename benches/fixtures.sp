* fixtures: pixel model and channel control levels
* =============================================================================
* fixtures.sp  Pixel model and static control levels
* =============================================================================

* -----------------------------------------------------------------------------
* CdTe pixel
* -----------------------------------------------------------------------------

* 5 pF electrode and a reverse diode whose saturation current is the leakage,
* so that the leakage carries its shot noise into .noise. XTI and EG are zero
* to hold the leakage at its nominal value at every temperature. Its current
* leaves the input, as the electrons collected do.
.subckt pixel in vss ileak=10p
Cdet   in vss 5p
Dleak  vss in leakage
.model leakage d is={ileak} n=1 cjo=0 xti=0 eg=0 bv=100 ibv=1e-3
.ends pixel

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------

* Awake with hold open, or closed with hold=1, and the replica idle, each
* level through the 1 kOhm output of a driving gate.
.subckt awake hold_i bias_en_i tune_i vdd vss hold=0
Vhold  hold_level vss {hold*vdd}
Rhold  hold_i     hold_level 1k
Rbias  bias_en_i  vdd        1k
Rtune  tune_i     vss        1k
.ends awake

* Code levels of a static deck, code 3 (the centre) unless given
.subckt code_levels code0_i code1_i code2_i vdd vss code=3
Vcode0 code0_level vss {vdd * (code - 2 * floor(code / 2))}
Vcode1 code1_level vss {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2 code2_level vss {vdd * floor(code / 4)}
Rcode0 code0_i     code0_level 1k
Rcode1 code1_i     code1_level 1k
Rcode2 code2_i     code2_level 1k
.ends code_levels

* -----------------------------------------------------------------------------
* Supply pin
* -----------------------------------------------------------------------------

* A supply pin at the corner's level, with `drive` times the ripple node on
* top of it
.subckt supply_pin pin vss ripple drive=0
Vlevel  level vss    {vdd}
Eripple pin   level  ripple vss {drive}
.ends supply_pin

* -----------------------------------------------------------------------------
* Wake stimulus
* -----------------------------------------------------------------------------

* 10 MHz clock from the start, for a number of cycles. A reset pulse with en
* high puts every flop in its sleep state, en falls with it, rises again at
* twake and falls for good at tsleep. Each signal has 2 ns edges behind
* 50 ohm.
.subckt wake_stimulus clk rst_n en vss twake=1u tsleep=1 cycles=100000
Vclk   clk_s   vss pulse(0 {vdd} 50n 2n 2n 48n 100n {cycles})
Vrst   rst_s   vss pwl(0 {vdd} 20n {vdd} 22n 0 200n 0 202n {vdd})
Ven    en_s    vss pwl(0 {vdd} 20n {vdd} 22n 0 {twake} 0 {twake+2n} {vdd} {tsleep} {vdd} {tsleep+2n} 0)
Rclk   clk_s   clk   50
Rrst   rst_s   rst_n 50
Ren    en_s    en    50
.ends wake_stimulus
