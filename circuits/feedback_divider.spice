* ==============================================================================
* feedback_divider.spice : rppd 2:1 feedback divider with compensation
* ==============================================================================

.subckt feedback_divider VOUT VFB VSS

* upper half
* Eight equal segments of 11.25 kOhm give 90 kOhm and 10 uA at 0.9 V. They
* are 3 um wide because the kit's width mismatch dominates, and 1 um gave a
* ratio sigma of 0.15 % in a 5-sample mismatch run. The halves interleave in
* layout.
xru1 VOUT n1   VSS rppd w=3u l=130.5u
xru2 n1   n2   VSS rppd w=3u l=130.5u
xru3 n2   n3   VSS rppd w=3u l=130.5u
xru4 n3   VFB  VSS rppd w=3u l=130.5u

* lower half
xrl1 VFB  n5   VSS rppd w=3u l=130.5u
xrl2 n5   n6   VSS rppd w=3u l=130.5u
xrl3 n6   n7   VSS rppd w=3u l=130.5u
xrl4 n7   VSS  VSS rppd w=3u l=130.5u

* compensation
* The upper cap exceeds the lower one by the sampling and wire load on VFB
* and by the share of the wide segments' substrate capacitance that lands
* on VFB, so the divider stays near 0.5 from DC to the clock rate.
xcu VOUT VFB cap_cmim w=16u l=16u   ; 384 fF, set by a step run at tt
xcl VFB  VSS cap_cmim w=12u l=12u   ; 218 fF

* wire loads
xcw1 VFB VSS cparasitic c=6f        ; wire-load estimate, VFB to both comparators
.ends feedback_divider
