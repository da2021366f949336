* ST NOT trim range sweep

* Load the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ${corner}
.temp ${temperature}

* Lower gmin and abstol below the off-currents.
* The defaults of 1 pS and 1 pA are close to them and move the falling point.
.options gmin=1e-16 abstol=1e-16

* Finger groups, written by run.py
${groups}

* ST NOT gate
.subckt st_not a y vdd vss
xn0 xn a vss vdd group_n0
xn1 y a xn vdd group_n1
xn2 vdd y xn vdd group_n2
xp0 xp a vdd vdd group_p0
xp1 y a xp vdd group_p1
xp2 vss y xp vdd group_p2
.ends

* Supplies and input
vdd vdd 0 0.25
vss vss 0 0
vin a 0 0
xgate a y vdd vss st_not

.control
* Sweep the input up
dc vin 0 0.25 1m
let y_up = v(y)
let high_ratio = y_up[0] / 0.25
let low_ratio = y_up[length(y_up) - 1] / 0.25
let gain = -vecmin(deriv(v(y)))
print high_ratio low_ratio gain

* Measure the rising switching point
* Print none when Y never crosses VDD/2, so that meas cannot fail.
if high_ratio > 0.5 & low_ratio < 0.5
  meas dc rise_point when v(y)=0.125 fall=1
  let rise_ratio = rise_point / 0.25
  print rise_ratio
else
  echo rise_ratio = none
end

* Sweep the input down
dc vin 0.25 0 -1m
let y_down = v(y)
let down_low_ratio = y_down[0] / 0.25
let down_high_ratio = y_down[length(y_down) - 1] / 0.25

* Measure the falling switching point
if down_high_ratio > 0.5 & down_low_ratio < 0.5
  meas dc fall_point when v(y)=0.125 rise=1
  let fall_ratio = fall_point / 0.25
  print fall_ratio
else
  echo fall_ratio = none
end
.endc

.end
