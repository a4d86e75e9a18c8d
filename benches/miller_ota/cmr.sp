* miller_ota input common-mode range: how far vcm can fall and rise before the loop gain at 1 Hz drops by 1 dB
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* LOOP PROBE
* The voltage injection alone gives the loop gain, because at 1 Hz the probe drives a gate.
* In the first search its DC value shifts the output back to the nominal vcm as the input
* common mode moves, so those margins are the pair's and the tail's. In the second the
* output follows vcm, as in the buffer, and the second stage's headroom counts as well.
vprobe out inn dc 0 ac 1

.control
op
let x = v(inp)
set vnom = "$&x"
let x = v(vdd)
set vtop = "$&x"
ac lin 1 1 1
let x = db(v(out)/v(inn))
set gain0 = "$&x"
let gain0_db = x
print gain0_db
let x = $gain0 - 1
set floor = "$&x"
destroy all

* SEARCH
* In each direction vcm moves in 50 mV steps until the gain is below the floor, 1 dB under
* its nominal value, and the last step is then halved five times. The margin is read by
* linear interpolation in the last 1.5625 mV. A direction that reaches its rail, vss or vdd,
* without falling below the floor has the whole distance to the rail as its margin.
* Without loop gain at vcm there is no range to read, so no margin is printed, and a
* search that is still going after 40 steps prints none either.
if $gain0 le 0
  echo "error: the loop gain at vcm is $gain0 dB, so no margin is read"
else
foreach held 1 0
foreach dir -1 1
  set va = $vnom
  set ga = $gain0
  set halvings = 0
  let x = ($dir lt 0)*$vnom + ($dir gt 0)*($vtop - $vnom)
  set room = "$&x"
  set found = 0
  set steps = 0
  let going = 1
  while going gt 0
    let x = $steps + 1
    set steps = "$&x"
    if x gt 40
      echo "error: no margin after 40 steps of the search"
      let going = 0
      set found = -1
      break
    end
    if $found eq 0
      let x = $va + $dir*min(0.05, $room)
    else
      let x = ($va + $vb)/2
    end
    set vx = "$&x"
    let x = $held*($vnom - $vx)
    alter vin dc = $vx
    alter vprobe dc = $&x
    ac lin 1 1 1
    let x = db(v(out)/v(inn))
    set gx = "$&x"
    destroy all
    let below_floor = $gx lt $floor
    if $found eq 0
      if below_floor
        set found = 1
        set vb = $vx
        set gb = $gx
      else
        set va = $vx
        set ga = $gx
        let x = ($dir lt 0)*$va + ($dir gt 0)*($vtop - $va)
        set room = "$&x"
        if x le 0
          let going = 0
        end
      end
    else
      if below_floor
        set vb = $vx
        set gb = $gx
      else
        set va = $vx
        set ga = $gx
      end
      let x = $halvings + 1
      set halvings = "$&x"
      if x ge 5
        let going = 0
      end
    end
  end
  if $found lt 0
    continue
  end
  if $found eq 0
    let margin_mv = abs($va - $vnom)*1e3
  else
    let x = $va + ($vb - $va)*($ga - $floor)/($ga - $gb)
    let margin_mv = abs(x - $vnom)*1e3
  end
  if $held gt 0
    if $dir lt 0
      let below_mv = margin_mv
      print below_mv
    else
      let above_mv = margin_mv
      print above_mv
    end
  else
    if $dir lt 0
      let buffer_below_mv = margin_mv
      print buffer_below_mv
    else
      let buffer_above_mv = margin_mv
      print buffer_above_mv
    end
  end
end
end
end
.endc
.end
