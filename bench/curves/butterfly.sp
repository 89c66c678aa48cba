* Read butterfly of one bitcell, bitlines at the clamp level
.param vdd=1.2
.csparam vsupply={vdd}
.include ../../build/xschem/bitcell.spice

xdut bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd-0.25}
vblb blb 0 {vdd-0.25}

* storage node drives, as in the snm bench
vforceq forceq 0 0
rforceq forceq xdut.q 1m
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Q forced, QB answers
dc vforceq 0 $&vsupply 2m
let answer = v(xdut.qb)
let last = length(answer) - 1
if (answer[0] < vsupply / 2) or (answer[last] > vsupply / 2)
  echo "error: QB does not invert the forced Q, so node xdut.q or xdut.qb is missing"
  quit 1
end
let ua = v(xdut.q) - v(xdut.qb)
let va = v(xdut.q) + v(xdut.qb)
wrdata butterfly_q_forced.txt v(xdut.q) v(xdut.qb)
set curve_a = $curplot

* QB forced, Q answers
alter rforceq resistance=1e12
alter rforceqb resistance=1m
dc vforceqb 0 $&vsupply 2m
let answer = v(xdut.q)
let last = length(answer) - 1
if (answer[0] < vsupply / 2) or (answer[last] > vsupply / 2)
  echo "error: Q does not invert the forced QB, so node xdut.q or xdut.qb is missing"
  quit 1
end
let ub = v(xdut.q) - v(xdut.qb)
let vb = v(xdut.q) + v(xdut.qb)
wrdata butterfly_qb_forced.txt v(xdut.q) v(xdut.qb)
let ua = {$curve_a}.ua
let va = {$curve_a}.va

* Largest square in each lobe
* The search of the snm bench: with u = x - y and v = x + y, a square of side
* s spans 2s in v at one u, and each lobe is searched on its own side of u = 0.
let na = length(ua)
let nb = length(ub)
let i = 0
let j = nb - 1
let lobe_low = -1e3
let lobe_high = -1e3
while (i < na) and (j >= 0)
  let point = 0
  if ua[i] <= ub[j]
    if j < nb - 1
      let t = (ua[i] - ub[j+1]) / (ub[j] - ub[j+1])
      let spread = va[i] - (vb[j+1] + t * (vb[j] - vb[j+1]))
      let at = ua[i]
      let point = 1
    end
    let i = i + 1
  else
    if i > 0
      let t = (ub[j] - ua[i-1]) / (ua[i] - ua[i-1])
      let spread = va[i-1] + t * (va[i] - va[i-1]) - vb[j]
      let at = ub[j]
      let point = 1
    end
    let j = j - 1
  end
  if point > 0
    if at < 0
      if spread > lobe_low
        let lobe_low = spread
      end
    else
      if -spread > lobe_high
        let lobe_high = -spread
      end
    end
  end
end

if (lobe_low < -999) or (lobe_high < -999)
  echo "error: the two transfer curves do not overlap on both sides of u = 0"
  quit 1
end
let snm_q_low_mv = 500 * lobe_low
let snm_q_high_mv = 500 * lobe_high
let read_snm_mv = snm_q_low_mv
if snm_q_high_mv < snm_q_low_mv
  let read_snm_mv = snm_q_high_mv
end
print snm_q_low_mv snm_q_high_mv read_snm_mv
.endc

.end
