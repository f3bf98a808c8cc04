* ==============================================================================
* output_cap.spice : 1 nF cap_cmim output capacitor
* ==============================================================================

.subckt output_cap VOUT VSS
* 136 units of 70 x 70 um at 1.5 fF/um2 give 1.00 nF, with the 55 mOhm
* plate resistance of each unit in parallel
xc1 VOUT VSS cap_cmim w=70u l=70u m=136   ; 1.00 nF typical, 0.90 nF at cap bcs
xcw VOUT VSS cparasitic c=10f             ; wire-load estimate, plate straps
.ends output_cap
