ota open-loop DC gain in hold against output level, output swing, and follower range and offset
* Only the ota cell is instantiated, so that its own configuration, which supplies
* that cell alone, can run this deck on its extraction.

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2

* BIAS
* Each gate line from its own PMOS diode at 0.83 uA/um, as in the bias cell: 20 uA for
* the tail and 80 uA for the load
ibias_sink5 vbp5 0 dc 20u
rbias_sink5 vbp5 0 10meg
xpdiode5 vbp5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=23.93 l=1 nf=1 ad=3.47 as=4.16 pd=24.24 ps=29.07
ibias_sink7 vbp7 0 dc 80u
rbias_sink7 vbp7 0 10meg
xpdiode7 vbp7 vbp7 vdd vdd sky130_fd_pr__pfet_01v8 w=95.71 l=1 nf=4 ad=13.88 as=16.66 pd=96.96 ps=116.3

* VCM THROUGH ITS SOURCE RESISTANCE
vvcm vcm_source 0 dc 0.6
rvcm vcm_source vcm 1k

* HELD LEVEL AND AC DRIVE
* In hold X keeps the charge of Cs and vout sits at the held input. 1 Gohm from vout
* through a level standing in for that charge gives X its DC path, and the AC drive
* enters there. The gain is read at the pins, vout over vcm minus X. vcm stays still,
* as it does in hold, since a drive on vcm would move the common mode by the whole
* signal and read the common-mode gain into the figure (twice the gain at tt).
vheld_charge vout held dc 0.3 ac 1
rheld held x 1g

xdut vcm x vout n1 vbp5 vbp7 vdd 0 ota

* FOLLOWER
* A second amplifier closed around itself as in track, its input swept through 1 kohm.
vfollow follow_source 0 dc 0.6
rfollow follow_source follow_in 1k
xfollower follow_in follow_out follow_out follow_n1 vbp5 vbp7 vdd 0 ota
.csparam supply={vdd}

.control
set num_threads=1

* GAIN AT THE SIGNAL RANGE'S ENDS AND MIDDLE
set levels = ( 0.5 0.9 1.3 )
set gains = ( dc_gain_low dc_gain dc_gain_high )
set outputs = ( vout_low_v vout_v vout_high_v )
foreach index 1 2 3
  let shift = $levels[$index] - 0.6
  alter vheld_charge dc = shift
  op
  let level = v(vout)
  echo $outputs[$index] = $&level
  ac lin 1 1 1
  let gain = abs(v(vout) / (v(vcm) - v(x)))
  echo $gains[$index] = $&gain
  if $index eq 2
    set mid_gain = "$&gain"
  end
end

* OUTPUT SWING
* The lowest and highest output levels, 50 mV apart, at which the gain is still at least
* half its value at 0.9 V. Results are kept in shell variables because every analysis
* opens a new plot.
set swing_low_v = 10
set swing_high_v = -10
foreach target 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75
  let shift = $target - 0.6
  alter vheld_charge dc = shift
  op
  let level = v(vout)
  set level_value = "$&level"
  ac lin 1 1 1
  let gain = abs(v(vout) / (v(vcm) - v(x)))
  if gain ge $mid_gain / 2
    if $level_value lt $swing_low_v
      set swing_low_v = "$level_value"
    end
    if $level_value gt $swing_high_v
      set swing_high_v = "$level_value"
    end
  end
end
echo swing_low_v = $swing_low_v
echo swing_high_v = $swing_high_v
alter vheld_charge dc = 0.3

* FOLLOWER RANGE AND OFFSET
* Offset at 0.6 V, and the input range around 0.6 V over which the follower's error stays
* within 1 mV of that offset. The range is walked outward from 0.6 V because a follower
* whose pair has cut off still ends near vdd, which is no tracking.
dc vfollow 0 $&supply 0.01
let error = v(follow_out) - v(follow_in)
let input = v(follow_in)
let middle = 60
let offset_mv = error[middle] * 1e3
let low_index = middle
while low_index > 0
  if abs(error[low_index - 1] - error[middle]) ge 1m
    break
  end
  let low_index = low_index - 1
end
let high_index = middle
let last = length(error) - 1
while high_index < last
  if abs(error[high_index + 1] - error[middle]) ge 1m
    break
  end
  let high_index = high_index + 1
end
let follow_low_v = input[low_index]
let follow_high_v = input[high_index]
echo offset_mv = $&offset_mv
echo follow_low_v = $&follow_low_v
echo follow_high_v = $&follow_high_v
.endc
.end
