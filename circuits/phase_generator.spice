* ==============================================================================
* phase_generator.spice : non-overlapping phases, CLKC pulser and SEL
* ==============================================================================

.subckt phase_generator VIN VSS CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB CLKC SEL

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

xclkb_p      clkb       CLK        VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; phase-1 NOR and SEL only, for a fast phase-1 lead
xclkb_n      clkb       CLK        VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkt_n      clkt       VIN        CLK        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about one inverter delay, so both phases lead alike
xclkt_p      clkt       VSS        CLK        VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* ------------------------------------------------------------------------------
* Non-overlap core
* ------------------------------------------------------------------------------
* The clock turns a phase off straight through its NOR. Each phase pin feeds
* the other NOR through an rppd line, which sets most of the gap because it
* spreads far less over the corners than gate delay does.

* phase 1
xnor1_pa     nor1_mid   clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u  ; fast fall from the clock
xnor1_pb     nor1       fb2        nor1_mid   VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnor1_na     nor1       clkb       VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor1_nb     nor1       fb2        VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph1n_p      ph1_n      nor1       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; gate driver input
xph1n_n      ph1_n      nor1       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xph1t_n      ph1_t      VIN        nor1       VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter beside it
xph1t_p      ph1_t      VSS        nor1       VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xdrv1_p      PHI1       ph1_n      VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; switch gates of both copies, wire and line
xdrv1_n      PHI1       ph1_n      VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrv1b_p     PHI1B      ph1_t      VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; same load as PHI1
xdrv1b_n     PHI1B      ph1_t      VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xline1       PHI1       fb1        VSS  rppd w=0.5u l=46u  ; 24 kOhm, sets the gap

* phase 2
xnor2_pa     nor2_mid   clkt       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u  ; fast fall from the clock
xnor2_pb     nor2       fb1        nor2_mid   VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnor2_na     nor2       clkt       VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor2_nb     nor2       fb1        VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph2n_p      ph2_n      nor2       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; gate driver input
xph2n_n      ph2_n      nor2       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xph2t_n      ph2_t      VIN        nor2       VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter beside it
xph2t_p      ph2_t      VSS        nor2       VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xdrv2_p      PHI2       ph2_n      VIN        VIN  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; switch gates of both copies, wire, line and the early gate
xdrv2_n      PHI2       ph2_n      VSS        VSS  sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xdrv2b_p     PHI2B      ph2_t      VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; same load as PHI2
xdrv2b_n     PHI2B      ph2_t      VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xline2       PHI2       fb2        VSS  rppd w=0.5u l=46u  ; 24 kOhm, sets the gap

* ------------------------------------------------------------------------------
* Early phases
* ------------------------------------------------------------------------------
* Each PHIxE rises with its phase and falls a fixed time after the CLK edge
* that began it, so the rest of the phase releases the first stage. The time
* is set by one rppd line from the CLK pin, which serves both half cycles. The
* clock source drives the line, because its charge (about 2 uA at tt) would
* not fit the block's VIN budget.

* delay line
xdly1        CLK        dly1       VSS  rppd w=0.5u l=89u
xdly2        dly1       dly2       VSS  rppd w=0.5u l=89u
xdly3        dly2       dly3       VSS  rppd w=0.5u l=89u
xdly4        dly3       dly_end    VSS  rppd w=0.5u l=89u  ; 185 kOhm in all

* line receiver
* The line's end crosses mid-rail slowly, so the first stage's current is held
* down by long limiters against crowbar current. The second stage is clocked
* by clkb and never fights: its pull-up is enabled while CLK is high and its
* pull-down while CLK is low, and dclk holds on its own capacitance until the
* line arrives.
xdlyl_p      lim_p      VSS        VIN        VIN  sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sets a mid-rail trip with the NMOS limiter
xdlyr_p      dly_n      dly_end    lim_p      VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xdlyr_n      dly_n      dly_end    lim_n      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdlyl_n      lim_n      VIN        VSS        VSS  sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdlyb_pc     dclk_pu    clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u
xdlyb_p      dclk       dly_n      dclk_pu    VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u  ; four gate inputs and wire
xdlyb_n      dclk       dly_n      dclk_pd    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.038p ps=1.08u pd=0.38u
xdlyb_nc     dclk_pd    clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.038p ad=0.068p ps=0.38u pd=1.08u

* phase 1
xearly1_pa   early1_mid dclk       VIN        VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.076p ps=1.48u pd=0.38u  ; fast end from the line
xearly1_pb   early1     PHI1B      early1_mid VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.076p ad=0.136p ps=0.38u pd=1.48u
xearly1_na   early1     dclk       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xearly1_nb   early1     PHI1B      VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; holds only, light on PHI1B
xearly1tg_n  early1_tg  VIN        early1     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter below
xearly1tg_p  early1_tg  VSS        early1     VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xearly1n_p   early1_n   early1     VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xearly1n_n   early1_n   early1     VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv1e_p     PHI1E      early1_n   VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; first-stage switches of one copy
xdrv1e_n     PHI1E      early1_n   VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv1eb_p    PHI1EB     early1_tg  VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same load as PHI1E
xdrv1eb_n    PHI1EB     early1_tg  VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* phase 2
xearly2_pa   early2b    dclk       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fast end from the line
xearly2_pb   early2b    PHI2       VIN        VIN  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; holds only, light on PHI2
xearly2_na   early2b    dclk       early2_mid VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xearly2_nb   early2_mid PHI2       VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u
xearly2tg_n  early2_tg  VIN        early2b    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter below
xearly2tg_p  early2_tg  VSS        early2b    VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xearly2n_p   early2_n   early2b    VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xearly2n_n   early2_n   early2b    VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv2e_p     PHI2E      early2_tg  VIN        VIN  sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u  ; first-stage switches of one copy
xdrv2e_n     PHI2E      early2_tg  VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv2eb_p    PHI2EB     early2_n   VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same load as PHI2E
xdrv2eb_n    PHI2EB     early2_n   VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* CLKC pulser
* ------------------------------------------------------------------------------
* CLKC is the XOR of two rppd line ends, so it rises when tap_a switches and
* falls when tap_b does, after either CLK edge. Each line is driven by its own
* inverter, and each receiver gives both polarities two gates after its tap
* (inverter pair and inverter with pass gate), so the AOI22 inputs of a tap
* switch together. Part of the CLKC delay is gate delay on purpose, so that it
* grows at the slow corners with the comparator's strobe-to-CMP delay.

xline_a_p    line_a     clkt       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; line impedance dominates, off clkb
xline_a_n    line_a     clkt       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xtap_a       line_a     tap_a      VSS  rppd w=0.5u l=120u  ; 63 kOhm, CLKC delay
xtap_ar_p    tap_a_r    tap_a      VIN        VIN  sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u  ; trip point near VIN/2 for equal edges
xtap_ar_n    tap_a_r    tap_a      VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtap_ap_p    tap_a_p    tap_a_r    VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; AOI22 input
xtap_ap_n    tap_a_p    tap_a_r    VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xtap_an_n    tap_a_n    VIN        tap_a_r    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter beside it
xtap_an_p    tap_a_n    VSS        tap_a_r    VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xline_b_p    line_b     tap_a_r    VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; line impedance dominates
xline_b_n    line_b     tap_a_r    VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xtap_b       line_b     tap_b      VSS  rppd w=0.5u l=100u  ; 52 kOhm, CLKC width
xtap_br_p    tap_b_r    tap_b      VIN        VIN  sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u  ; trip point near VIN/2 for equal edges
xtap_br_n    tap_b_r    tap_b      VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtap_bp_p    tap_b_p    tap_b_r    VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; AOI22 input
xtap_bp_n    tap_b_p    tap_b_r    VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xtap_bn_n    tap_b_n    VIN        tap_b_r    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter beside it
xtap_bn_p    tap_b_n    VSS        tap_b_r    VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* XOR as an AOI22, CLKC = not(a.b + a_n.b_n)
xxor_p1      xor_up     tap_a_p    VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.0855p ps=1.58u pd=0.38u  ; stacks drive a buffer input and wire
xxor_p2      xor_up     tap_b_p    VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.0855p ps=1.58u pd=0.38u
xxor_p3      CLKC       tap_a_n    xor_up     VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.153p ps=0.38u pd=1.58u
xxor_p4      CLKC       tap_b_n    xor_up     VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.153p ps=0.38u pd=1.58u
xxor_n1      CLKC       tap_a_p    xor_dn1    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xxor_n2      xor_dn1    tap_b_p    VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u
xxor_n3      CLKC       tap_a_n    xor_dn2    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xxor_n4      xor_dn2    tap_b_n    VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u

* ------------------------------------------------------------------------------
* SEL
* ------------------------------------------------------------------------------

xsel_p       SEL        clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one buffer input and wire
xsel_n       SEL        clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwphi1       PHI1       VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1b      PHI1B      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1e      PHI1E      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1eb     PHI1EB     VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2       PHI2       VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2b      PHI2B      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2e      PHI2E      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2eb     PHI2EB     VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwclkc       CLKC       VSS cparasitic c=2f  ; wire-load estimate
xwsel        SEL        VSS cparasitic c=2f  ; wire-load estimate
xwclkb       clkb       VSS cparasitic c=1f  ; wire-load estimate
xwclkt       clkt       VSS cparasitic c=1f  ; wire-load estimate
xwnor1       nor1       VSS cparasitic c=1f  ; wire-load estimate
xwnor2       nor2       VSS cparasitic c=1f  ; wire-load estimate
xwdclk       dclk       VSS cparasitic c=1f  ; wire-load estimate
.ends phase_generator
