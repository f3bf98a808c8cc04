* ==============================================================================
* offset_ideal.inc : ideal comparators of known offset for the trip search
* ==============================================================================
* Test fixture, never part of the product. PHI1E and PHI2E carry fixed levels
* that set each copy's offset, (V(AZE) - 0.5 V) x 10 mV/V, so copy A and
* copy B can differ. CMP is high while VFB lies below VREF plus the offset.

.param tag1=0.62 tag2=0.27

.subckt pda_comparator VIN VSS VFB VREF VOUT AZ AZB AZE AZEB CP CPB CMP
bcmp CMP VSS v = v(VIN) * (0.5 - 0.5 * tanh((v(VFB) - v(VREF) - (v(AZE) - 0.5) * 10m) / 10u))
.ends pda_comparator

.subckt phase_generator VIN VSS CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB CLKC SEL
bphi1  PHI1   VSS v = v(CLK)
bphi1b PHI1B  VSS v = v(VIN) - v(CLK)
bphi2  PHI2   VSS v = v(VIN) - v(CLK)
bphi2b PHI2B  VSS v = v(CLK)
vtag1  PHI1E  VSS {tag1}
vtag2  PHI2E  VSS {tag2}
bphi1eb PHI1EB VSS v = 0
bphi2eb PHI2EB VSS v = 0
bclkc  CLKC   VSS v = 0
bsel   SEL    VSS v = v(CLK)
.ends phase_generator

.subckt sg13g2_buf_1 X A VDD VSS
rload A VSS 1meg
.ends sg13g2_buf_1

.subckt cap_cmim 1 2 w=1u l=1u
c1 1 2 {1.5e-3 * w * l}
.ends cap_cmim

.subckt cparasitic 1 2 c=1f
c1 1 2 {c}
.ends cparasitic
