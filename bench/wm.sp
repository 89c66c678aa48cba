* Write margin of one bitcell by word-line sweep
.param vdd=1.2
.csparam vsupply={vdd}
.include ../build/xschem/bitcell.spice

xdut bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vclamp clamp 0 {vdd-0.25}

* Sweep and direction
* The sweep runs from -preset to vdd. Below zero the word line comes down
* from vdd with the bitlines writing the opposite value, so every sweep
* starts from a cell set by its own first point. From zero up the bitlines
* swap and the word line follows the sweep.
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
let wm_worst = 1e6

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

* State at the first word-line-low point, then the first point past the
* opposite half supply. Q - QB can change sign a little before the cell
* regenerates, so a zero crossing would read an early flip.
  let s = v(sweep)
  let d = 0 * s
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
  let margin = 1000 * (vsupply - flip)
  echo "sweep $&pass: word line flips the cell at $&flip V, margin $&margin mV"
  if margin < wm_worst
    let wm_worst = margin
  end
  let pass = pass + 1
end

let write_margin_mv = wm_worst
print write_margin_mv
.endc

.end
