censettle model: hold loop at three held levels with the amplifier's output broken from vout, code 8
.param code=8
.param level=0.9
.param tian_v=1 tian_i=0
.include $ROOT/benches/fixture.sp
vclk clk_source 0 dc 0
vinput vin_source 0 dc {level}

* HELD LEVEL
* X has no DC path in hold. 10 Mohm from vout through a shift of the level minus vcm
* stands in for the charge on Cs. The off S4 leaks up to 0.2 nA when hot, which moves
* the output by 2 mV here. Every figure is read at the output level actually reached.
vhold_shift vout hold_level dc {level - 0.6}
rhold_level hold_level xdut.x 1e7

$PROBES

.control
foreach level 0.5 0.9 1.3
  alterparam level=$level
  alterparam tian_v=1
  alterparam tian_i=0
  reset
  op
$OPERATING_POINT

  * OPEN-LOOP GAIN AT THE AMPLIFIER'S PINS
  ac lin 1 1 1
  let dc_gain = abs(v(xdut.amp) / (v(vcm) - v(xdut.x)))
  print dc_gain >> hold_$level

  * LOOP FIGURES AT 10 MHZ
  * Far above the held level's pole (4 kHz) and below the converter switch's (1 GHz).
  ac lin 1 10meg 10meg
  let omega = 2 * pi * 1e7
  let beta = real(v(xdut.x) / v(vout))
  let load_f = imag(i(v.xdut.vbreak) / v(vout)) / omega
  let rz_ohm = real((v(xdut.n1) - v(xdut.nz)) / i(v.xdut.vcc_probe))
  let cc_f = imag(i(v.xdut.vcc_probe) / (v(xdut.nz) - v(xdut.amp))) / omega
  let vcm_x_re = real(v(vcm) / v(xdut.x))
  let vcm_x_im = imag(v(vcm) / v(xdut.x))
$CAPACITORS

  * LOOP GAIN BY TIAN'S METHOD
  * The trim bench's probe, 8 points a decade from 100 kHz to 1 GHz
  ac dec 8 100k 1g
  wrdata loop_v_$level v(xdut.amp) i(v.xdut.vbreak)
  alterparam tian_v=0
  alterparam tian_i=1
  reset
  ac dec 8 100k 1g
  wrdata loop_i_$level v(xdut.amp) i(v.xdut.vbreak)
end

* STATIC TRANSFER
alterparam level=0.9
alterparam tian_v=1
alterparam tian_i=0
reset
dc vhold_shift -0.16 0.76 0.01
set wr_singlescale
set wr_vecnames
wrdata static.txt v(vout) v(xdut.x) v(vcm)
.endc
.end
