* ==============================================================================
* comparator_ideal.inc : ideal comparator of known trip and delay
* ==============================================================================
* Test fixture, never part of the product. CMP is high while VFB lies below
* VREF plus offset. X1 follows that difference at once, and the decision
* reads it through an RC lag of delay, which a ramp sees as a pure delay.
* The lag grows by the share slow with VIN 21 mV below 1.2 V, so a negative
* slow makes the full supply the slower one. The latch follows during CP and
* holds from the middle of the CP fall.

.param offset=0 delay=1n slow=0

.subckt pda_comparator VIN VSS VFB VREF VOUT AZ AZB AZE AZEB CP CPB CMP

* supply current
rsupply VIN VSS 12k                                ; 100 uA at 1.2 V

* VOUT held at the end of auto-zero
bsample VSS HOLD i = 10m * (1u + v(AZ) / v(VIN)) * (v(VOUT) - v(HOLD))
chold   HOLD VSS 1p

* input and its lagged copy
bx1  X1 VSS v = v(VFB) - v(VREF) - {offset} + v(VOUT) - v(HOLD)
rtap X1 XM  1
blag XM XD  i = (v(XM) - v(XD)) / (1k * (1 + {slow} * (1.2 - v(VIN)) / 0.021))
clag XD VSS {delay / 1k}

* latch
* The gate switches within 1 mV of CP's midpoint, so the strobe is the time
* at which CP crosses VIN / 2.
blatch VSS LAT i = 10m * (1u + 0.5 + 0.5 * tanh((v(CP) - 0.5 * v(VIN)) / 1m))
+ * (v(VIN) * (0.5 - 0.5 * tanh(v(XD) / 10u)) - v(LAT))
clatch LAT VSS 0.1p
bcmp   CMP VSS v = v(LAT)

.ends pda_comparator

.subckt sg13g2_buf_1 X A VDD VSS
rload A VSS 1meg
.ends sg13g2_buf_1

.subckt cap_cmim 1 2 w=1u l=1u
c1 1 2 {1.5e-3 * w * l}
.ends cap_cmim
