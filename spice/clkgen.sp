* GATES

.subckt clkgen_inv in out VDD VSS wn=1u lnmos=0.45u wp=2u lpmos=0.4u
XMN out in VSS VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMP out in VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
.ends clkgen_inv

.subckt clkgen_nand3 a b c out VDD VSS wn=1.5u lnmos=0.45u wp=1u lpmos=0.4u
XMNA out a stack1 VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMNB stack1 b stack2 VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMNC stack2 c VSS VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMPA out a VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
XMPB out b VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
XMPC out c VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
.ends clkgen_nand3

.subckt clkgen_tg a b en enb VDD VSS wn=0.5u lnmos=0.45u wp=0.5u lpmos=0.4u
XMN a en b VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMP a enb b VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
.ends clkgen_tg

.subckt clkgen_cinv in out en enb VDD VSS wn=0.5u lnmos=0.45u wp=1u lpmos=0.4u
XMN1 out en nstack VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMN2 nstack in VSS VSS sg13_hv_nmos w={wn} l={lnmos} ng=1
XMP1 out enb pstack VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
XMP2 pstack in VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng=1
.ends clkgen_cinv

.subckt clkgen VDD VSS CLK RANGE G32 p1 p1b p1e p1eb p2 p2b p2e p2eb rng rngb sel32 sel32b

* CLOCK INPUT
Xclock_in CLK clock_b VDD VSS clkgen_inv wn=1u wp=2u            $ sharpens the 5 ns input edge, small pin load
Xclock_buf clock_b clock_t VDD VSS clkgen_inv wn=1u wp=2u       $ drives one NAND input
* Load caps on clock_b and clock_t slow their edges, so that the truncation test shortens the
* time step before the input stages trip. Over a long step the whole chain switches at once, and a
* Newton failure there can run the PSP devices to NaN, which stops the run.
XMclock_b_ncap VSS clock_b VSS VSS sg13_hv_nmos w=5u l=5u ng=1  $ MOS cap to VSS for the high half, 5u/5u since 10u/10u still stopped a run
XMclock_b_pcap VDD clock_b VDD VDD sg13_hv_pmos w=5u l=5u ng=1  $ MOS cap to VDD for the low half, as clock_b_ncap
XMclock_t_ncap VSS clock_t VSS VSS sg13_hv_nmos w=3u l=3u ng=1  $ smaller, clock_t drives one NAND input, and with clock_b capped alone ff still stopped
XMclock_t_pcap VDD clock_t VDD VDD sg13_hv_pmos w=3u l=3u ng=1  $ as clock_b_pcap

* NON-OVERLAP GATES
* Each NAND also takes the fast sense of the other late phase. The delayed feedback alone
* can be stale while the supply ramps through 1 V, and both families then overlap.
Xp1_nand p2_feedback clock_t p2_sense p1_start VDD VSS clkgen_nand3 wn=1.5u wp=1u   $ 3-high NMOS stack widened to match one 1u/2u inverter
Xp2_nand p1_feedback clock_b p1_sense p2_start VDD VSS clkgen_nand3 wn=1.5u wp=1u   $ as p1_nand

* PHASE 1 CHAIN
Xp1_early p1_start p1_early VDD VSS clkgen_inv wn=1u wp=2u     $ fans out to two output stages and the delay line
Xp1_delay1 p1_early p1_delay1 VDD VSS clkgen_inv wn=0.3u lnmos=6u wp=0.6u lpmos=6u   $ long L, about 3 ns of the early lead
Xp1_delay2 p1_delay1 p1_delay2 VDD VSS clkgen_inv wn=1u wp=2u  $ restores the slow edge
Xp1_delay3 p1_delay2 p1_delay3 VDD VSS clkgen_inv wn=0.3u lnmos=6u wp=0.6u lpmos=6u  $ as p1_delay1
Xp1_late p1_delay3 p1_late VDD VSS clkgen_inv wn=1u wp=2u      $ drives the late output stage

* PHASE 2 CHAIN
Xp2_early p2_start p2_early VDD VSS clkgen_inv wn=1u wp=2u     $ as p1_early
Xp2_delay1 p2_early p2_delay1 VDD VSS clkgen_inv wn=0.3u lnmos=6u wp=0.6u lpmos=6u   $ as p1_delay1
Xp2_delay2 p2_delay1 p2_delay2 VDD VSS clkgen_inv wn=1u wp=2u  $ restores the slow edge
Xp2_delay3 p2_delay2 p2_delay3 VDD VSS clkgen_inv wn=0.3u lnmos=6u wp=0.6u lpmos=6u  $ as p1_delay1
Xp2_late p2_delay3 p2_late VDD VSS clkgen_inv wn=1u wp=2u      $ as p1_late
* The restoring inverters after each long-L stage get load caps too, for the same reason as
* clock_b and clock_t.
XMp1_delay2_ncap VSS p1_delay2 VSS VSS sg13_hv_nmos w=3u l=3u ng=1  $ as clock_t_ncap
XMp1_delay2_pcap VDD p1_delay2 VDD VDD sg13_hv_pmos w=3u l=3u ng=1  $ as clock_t_pcap
XMp1_late_ncap VSS p1_late VSS VSS sg13_hv_nmos w=3u l=3u ng=1      $ as clock_t_ncap
XMp1_late_pcap VDD p1_late VDD VDD sg13_hv_pmos w=3u l=3u ng=1      $ as clock_t_pcap
XMp2_delay2_ncap VSS p2_delay2 VSS VSS sg13_hv_nmos w=3u l=3u ng=1  $ as clock_t_ncap
XMp2_delay2_pcap VDD p2_delay2 VDD VDD sg13_hv_pmos w=3u l=3u ng=1  $ as clock_t_pcap
XMp2_late_ncap VSS p2_late VSS VSS sg13_hv_nmos w=3u l=3u ng=1      $ as clock_t_ncap
XMp2_late_pcap VDD p2_late VDD VDD sg13_hv_pmos w=3u l=3u ng=1      $ as clock_t_pcap

* FEEDBACK
* The sense inverters look at the loaded p1 and p2 pins, so the other family starts
* only once the late phase has actually fallen.
Xp1_sense p1 p1_sense VDD VSS clkgen_inv wn=1u wp=0.6u         $ strong NMOS puts the trip point low
Xp1_gap p1_sense p1_gap VDD VSS clkgen_inv wn=0.3u lnmos=8u wp=0.6u lpmos=8u   $ long L with the cap below sets the gap
XMp1_gap_cap VSS p1_gap VSS VSS sg13_hv_nmos w=2u l=2u ng=1    $ load cap for p1_gap, 7.5 to 11.5 ns of gap over corners
Xp1_return p1_gap p1_feedback VDD VSS clkgen_inv wn=1u wp=2u   $ restores the slow edge
Xp2_sense p2 p2_sense VDD VSS clkgen_inv wn=1u wp=0.6u         $ as p1_sense
Xp2_gap p2_sense p2_gap VDD VSS clkgen_inv wn=0.3u lnmos=8u wp=0.6u lpmos=8u   $ as p1_gap
XMp2_gap_cap VSS p2_gap VSS VSS sg13_hv_nmos w=2u l=2u ng=1    $ as XMp1_gap_cap
Xp2_return p2_gap p2_feedback VDD VSS clkgen_inv wn=1u wp=2u   $ restores the slow edge
* The return inverters trip at the end of the gap ramp, where the steps have grown long.
* Load caps on their outputs shorten the step before the NAND behind them switches, as on
* clock_b and clock_t.
XMp1_feedback_ncap VSS p1_feedback VSS VSS sg13_hv_nmos w=3u l=3u ng=1  $ as clock_t_ncap
XMp1_feedback_pcap VDD p1_feedback VDD VDD sg13_hv_pmos w=3u l=3u ng=1  $ as clock_t_pcap
XMp2_feedback_ncap VSS p2_feedback VSS VSS sg13_hv_nmos w=3u l=3u ng=1  $ as clock_t_ncap
XMp2_feedback_pcap VDD p2_feedback VDD VDD sg13_hv_pmos w=3u l=3u ng=1  $ as clock_t_pcap

* OUTPUT STAGES
* The bar path runs through an always-on transmission gate in place of the predriver,
* which keeps each phase and its bar crossing within 0.3 ns.
Xp1_pre p1_late p1_pre VDD VSS clkgen_inv wn=0.6u wp=1.2u      $ predriver for a 2u/4u driver
Xp1_pass p1_late p1_pass VDD VSS VDD VSS clkgen_tg wn=0.6u wp=0.6u   $ delay matched to p1_pre
Xp1_drive p1_pre p1 VDD VSS clkgen_inv wn=2u wp=4u             $ 300 fF, edges under 2 ns at ss
Xp1b_drive p1_pass p1b VDD VSS clkgen_inv wn=2u wp=4u          $ as p1_drive

Xp1e_pre p1_early p1e_pre VDD VSS clkgen_inv wn=0.6u wp=1.2u   $ as p1_pre
Xp1e_pass p1_early p1e_pass VDD VSS VDD VSS clkgen_tg wn=0.6u wp=0.6u   $ as p1_pass
Xp1e_drive p1e_pre p1e VDD VSS clkgen_inv wn=1u wp=2u          $ 150 fF, half of p1_drive
Xp1eb_drive p1e_pass p1eb VDD VSS clkgen_inv wn=1u wp=2u       $ as p1e_drive

Xp2_pre p2_late p2_pre VDD VSS clkgen_inv wn=0.6u wp=1.2u      $ as p1_pre
Xp2_pass p2_late p2_pass VDD VSS VDD VSS clkgen_tg wn=0.6u wp=0.6u   $ as p1_pass
Xp2_drive p2_pre p2 VDD VSS clkgen_inv wn=2u wp=4u             $ as p1_drive
Xp2b_drive p2_pass p2b VDD VSS clkgen_inv wn=2u wp=4u          $ as p1_drive

Xp2e_pre p2_early p2e_pre VDD VSS clkgen_inv wn=0.6u wp=1.2u   $ as p1_pre
Xp2e_pass p2_early p2e_pass VDD VSS VDD VSS clkgen_tg wn=0.6u wp=0.6u   $ as p1_pass
Xp2e_drive p2e_pre p2e VDD VSS clkgen_inv wn=2u wp=4u          $ 250 fF with the 200 fF pin load, sized as p1_drive
Xp2eb_drive p2e_pass p2eb VDD VSS clkgen_inv wn=1u wp=2u       $ 100 fF

* RANGE LATCH
* Master is transparent during p2 and slave during p1, so rng moves only as p1 rises.
Xrange_in RANGE range_b VDD VSS clkgen_inv wn=0.5u wp=1u       $ small load for the external pin
Xmaster_pass range_b master p2 p2b VDD VSS clkgen_tg wn=0.5u wp=0.5u   $ light load on p2 and p2b
Xmaster_inv master master_out VDD VSS clkgen_inv wn=0.5u wp=1u $ drives only the slave and keeper
Xmaster_hold master_out master p2b p2 VDD VSS clkgen_cinv wn=0.5u wp=1u   $ keeper, off while transparent so never fights
Xslave_pass master_out slave p1 p1b VDD VSS clkgen_tg wn=0.5u wp=0.5u     $ light load on p1 and p1b
Xslave_inv slave slave_out VDD VSS clkgen_inv wn=0.5u wp=1u    $ drives rng_drive and the keeper
Xslave_hold slave_out slave p1b p1 VDD VSS clkgen_cinv wn=0.5u wp=1u      $ as master_hold

* GAIN-32 LATCH
* G32 is taken with RANGE, through a latch of the same form.
Xg32_in G32 g32_in_b VDD VSS clkgen_inv wn=0.5u wp=1u          $ as range_in
Xg32_master_pass g32_in_b g32_master p2 p2b VDD VSS clkgen_tg wn=0.5u wp=0.5u   $ as master_pass
Xg32_master_inv g32_master g32_master_out VDD VSS clkgen_inv wn=0.5u wp=1u   $ as master_inv
Xg32_master_hold g32_master_out g32_master p2b p2 VDD VSS clkgen_cinv wn=0.5u wp=1u   $ as master_hold
Xg32_slave_pass g32_master_out g32_slave p1 p1b VDD VSS clkgen_tg wn=0.5u wp=0.5u     $ as slave_pass
Xg32_slave_inv g32_slave g32_slave_out VDD VSS clkgen_inv wn=0.5u wp=1u   $ as slave_inv
Xg32_slave_hold g32_slave_out g32_slave p1b p1 VDD VSS clkgen_cinv wn=0.5u wp=1u      $ as slave_hold

* RANGE DECODE
* Cx is in at gain 2 only: rng = RANGE and not G32, a NOR of the two slaves' RANGE-low and
* G32-high levels.
XMsel2_na sel2 slave_out VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1     $ NOR pull-downs, static line
XMsel2_nb sel2 g32_slave VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMsel2_pa sel2_stack slave_out VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  $ 2-high PMOS stack at twice the width
XMsel2_pb sel2 g32_slave sel2_stack VDD sg13_hv_pmos w=2u l=0.4u ng=1
Xsel2_inv sel2 sel2_b VDD VSS clkgen_inv wn=0.5u wp=1u         $ gives rng_drive its input
Xrng_drive sel2_b rng VDD VSS clkgen_inv wn=1u wp=2u           $ 100 fF, edges near 1 ns
Xrngb_drive sel2 rngb VDD VSS clkgen_inv wn=1u wp=2u           $ as rng_drive
Xsel32_drive g32_slave_out sel32 VDD VSS clkgen_inv wn=2u wp=4u    $ 8 switch pairs and their wire, about 150 fF
Xsel32b_drive g32_slave sel32b VDD VSS clkgen_inv wn=2u wp=4u    $ as sel32_drive

.ends clkgen
