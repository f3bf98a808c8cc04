* az_loop bench: phase margin of each comparator stage in auto-zero
* ==============================================================================
* az_loop.sp : auto-zero loop stability of the PDA comparator
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vin   vin_src 0 {vdd}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {vdd}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

vfb   vfb_src 0 {vref}
rfb   vfb_src vfb 22.5k

vout  vout_src 0 0.9
rout  vout_src vout 0.2

* ------------------------------------------------------------------------------
* Phases held in auto-zero
* ------------------------------------------------------------------------------

vaz   az_src   0 {vdd}
vazb  azb_src  0 0
vaze  aze_src  0 {vdd}
vazeb azeb_src 0 0
vcp   cp_src   0 0
vcpb  cpb_src  0 {vdd}

raz   az_src   az   1k
razb  azb_src  azb  1k
raze  aze_src  aze  1k
razeb azeb_src azeb 1k
rcp   cp_src   cp   1k
rcpb  cpb_src  cpb  1k

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut  vin 0 vfb vref vout az azb aze azeb cp cpb cmp pda_comparator
xload cmp_buf cmp vbuf 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* The stage input is inside the block, so the loop can't be cut from here.
* A current is injected at the input and then at the output of one stage, and
* the return ratio of its transconductance follows from the two-port
* admittances, with every capacitance left in place.

iin1  0 xdut.x1 dc 0 ac 0
iout1 0 xdut.y1 dc 0 ac 0
iin2  0 xdut.x2 dc 0 ac 0
iout2 0 xdut.y2 dc 0 ac 0
iin3  0 xdut.x3 dc 0 ac 0
iout3 0 xdut.y3 dc 0 ac 0
iin4  0 xdut.lat dc 0 ac 0
iout4 0 xdut.latb dc 0 ac 0

.control
op

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

alter @iin1[acmag]=1
ac dec 20 1e4 1e11
let zii = v(xdut.x1)
let zoi = v(xdut.y1)
alter @iin1[acmag]=0
alter @iout1[acmag]=1
ac dec 20 1e4 1e11
let zio = v(xdut.x1)
let zoo = v(xdut.y1)
alter @iout1[acmag]=0
let det = ac1.zii * zoo - zio * ac1.zoi
let yii = zoo / det
let yio = -zio / det
let yoi = -ac1.zoi / det
let yoo = ac1.zii / det
let loop = -(yoi - yio) * yio / (yii * yoo - yio * yio)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_mag[0] > 1 & loop_mag[length(loop_mag) - 1] < 1
  meas ac unity1 when loop_mag=1 fall=1
  meas ac phase1 find loop_deg at=unity1
  let phase_margin_deg = 180 + phase1
  print phase_margin_deg
end

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

alter @iin2[acmag]=1
ac dec 20 1e4 1e11
let zii = v(xdut.x2)
let zoi = v(xdut.y2)
alter @iin2[acmag]=0
alter @iout2[acmag]=1
ac dec 20 1e4 1e11
let zio = v(xdut.x2)
let zoo = v(xdut.y2)
alter @iout2[acmag]=0
let det = ac3.zii * zoo - zio * ac3.zoi
let yii = zoo / det
let yio = -zio / det
let yoi = -ac3.zoi / det
let yoo = ac3.zii / det
let loop = -(yoi - yio) * yio / (yii * yoo - yio * yio)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_mag[0] > 1 & loop_mag[length(loop_mag) - 1] < 1
  meas ac unity2 when loop_mag=1 fall=1
  meas ac phase2 find loop_deg at=unity2
  let phase_margin_deg = 180 + phase2
  print phase_margin_deg
end

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------

alter @iin3[acmag]=1
ac dec 20 1e4 1e11
let zii = v(xdut.x3)
let zoi = v(xdut.y3)
alter @iin3[acmag]=0
alter @iout3[acmag]=1
ac dec 20 1e4 1e11
let zio = v(xdut.x3)
let zoo = v(xdut.y3)
alter @iout3[acmag]=0
let det = ac5.zii * zoo - zio * ac5.zoi
let yii = zoo / det
let yio = -zio / det
let yoi = -ac5.zoi / det
let yoo = ac5.zii / det
let loop = -(yoi - yio) * yio / (yii * yoo - yio * yio)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_mag[0] > 1 & loop_mag[length(loop_mag) - 1] < 1
  meas ac unity3 when loop_mag=1 fall=1
  meas ac phase3 find loop_deg at=unity3
  let phase_margin_deg = 180 + phase3
  print phase_margin_deg
end

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The LATB inverter is auto-zeroed only once AZE has fallen, so AZE is
* taken low for this loop alone.

let supply_level = op1.v(vin)
alter vaze dc = 0
alter vazeb dc = supply_level
op

alter @iin4[acmag]=1
ac dec 20 1e4 1e11
let zii = v(xdut.lat)
let zoi = v(xdut.latb)
alter @iin4[acmag]=0
alter @iout4[acmag]=1
ac dec 20 1e4 1e11
let zio = v(xdut.lat)
let zoo = v(xdut.latb)
alter @iout4[acmag]=0
let det = ac7.zii * zoo - zio * ac7.zoi
let yii = zoo / det
let yio = -zio / det
let yoi = -ac7.zoi / det
let yoo = ac7.zii / det
let loop = -(yoi - yio) * yio / (yii * yoo - yio * yio)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_mag[0] > 1 & loop_mag[length(loop_mag) - 1] < 1
  meas ac unity4 when loop_mag=1 fall=1
  meas ac phase4 find loop_deg at=unity4
  let phase_margin_deg = 180 + phase4
  print phase_margin_deg
end
.endc
