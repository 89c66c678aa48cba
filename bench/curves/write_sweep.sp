* Write sweep of one bitcell: storage nodes against the word-line level
.param vdd=1.2
.csparam vsupply={vdd}
.include ../../build/xschem/bitcell.spice

xdut bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vclamp clamp 0 {vdd-0.25}

* sweep and direction, as in the wm bench
* Below zero the word line comes down from vdd with the bitlines writing the
* opposite value, so each sweep starts from a cell set by its own first point.
* direction 1 writes Q from 0 to 1 (BLB pulled), -1 writes Q from 1 to 0.
.param preset=0.05
.csparam vpreset={preset}
vsweep sweep 0 0
vdirection direction 0 1
bwl wl 0 v = v(sweep) < 0 ? -v(sweep) / {preset} * {vdd} : v(sweep)
bbl bl 0 v = v(direction) * v(sweep) >= 0 ? v(clamp) : 0
bblb blb 0 v = v(direction) * v(sweep) >= 0 ? 0 : v(clamp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let flip_to_one_v = -1
let flip_to_zero_v = -1
let pass = 0
while pass < 2
  if pass = 0
    alter vdirection dc=1
    let start_sign = -1
  else
    alter vdirection dc=-1
    let start_sign = 1
  end
  dc vsweep -$&vpreset $&vsupply 1m

* flip point as the wm bench takes it: the first point past the opposite half
* supply, from the state at the first word-line-low point
  let s = v(sweep)
  let d = v(xdut.q) - v(xdut.qb)
  let n = length(s)
  let k = 0
  while s[k] < 0
    let k = k + 1
  end
  if d[k] * start_sign <= 0
    echo "error: no starting state in sweep $&pass, or no storage nodes xdut.q and xdut.qb"
    quit 1
  end
  let target = -start_sign * vsupply / 2
  let flip = -1
  while (k < n - 1) and (flip < 0)
    if d[k+1] * start_sign <= -vsupply / 2
      let flip = s[k] + (s[k+1] - s[k]) * (d[k] - target) / (d[k] - d[k+1])
    end
    let k = k + 1
  end
  if flip < 0
    echo "error: the cell never flipped in sweep $&pass, word line up to $&vsupply V"
    quit 1
  end

  if pass = 0
    let flip_to_one_v = flip
    wrdata write_to_one.txt v(xdut.q) v(xdut.qb)
  else
    let flip_to_zero_v = flip
    wrdata write_to_zero.txt v(xdut.q) v(xdut.qb)
  end
  let pass = pass + 1
end

let margin_to_one_mv = 1000 * (vsupply - flip_to_one_v)
let margin_to_zero_mv = 1000 * (vsupply - flip_to_zero_v)
let write_margin_mv = margin_to_one_mv
if margin_to_zero_mv < margin_to_one_mv
  let write_margin_mv = margin_to_zero_mv
end
print vsupply flip_to_one_v flip_to_zero_v write_margin_mv
.endc

.end
