range: linear output range into the load, a coarse dc sweep of the input and a bisection at each end, choppers static
.include ../spice/saar_sense.spice
.include channel.spice
.param vdd=1.8

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* input from -60 mV to +50 mV, clock held low
isense 0 rail_p 0
vclock clk_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* coarse sweep, 5 mV of input a step
let start = -6
let stop = 5
let step = 0.5
dc isense $&start $&stop $&step
set sweep = $curplot
let x = v(sense_p) - v(sense_n)
let y = v(out)

* least-squares line through the points from -10 to +10 mV, as in saar_sense.figures
let w = (x ge -0.01) and (x le 0.01)
let mean_w = mean(w)
let mean_x = mean(w * x) / mean_w
let mean_y = mean(w * y) / mean_w
let slope = (mean(w * x * y) / mean_w - mean_x * mean_y) / (mean(w * x * x) / mean_w - mean_x * mean_x)
let intercept = mean_y - slope * mean_x
let outside = abs(y - slope * x - intercept) gt 1m

* first coarse point off the line on either side of the centre
let index = vector(length(x))
let centre = vecmax(index * (abs(x) le vecmin(abs(x))))
let ends = vector(2)
let ends[0] = vecmax((index + 1) * outside * (index lt centre)) - 1
let ends[1] = vecmin(index + 1e6 * (1 - outside * (index gt centre)))

* bisection between that point and its inner neighbour
* every point of this channel needs gmin stepping, even within a sweep, so a
* point costs a whole op, and the ends are found by bisection instead of a fine sweep
let halvings = 8
let probe_i = vector(2 * halvings)
let probe_p = vector(2 * halvings)
let probe_n = vector(2 * halvings)
let probe_out = vector(2 * halvings)
let count = 0
let side = 0
while side lt 2
  let far = ends[side]
  if (far ge 0) and (far lt length(x))
    let far_i = start + step * far
    let near_i = far_i + step * (1 - 2 * side)
    let halving = 0
    while halving lt halvings
      let middle = (near_i + far_i) / 2
      alter isense dc = $&middle
      op
      set point = $curplot
      setplot $sweep
      let probe_i[count] = middle
      let probe_p[count] = {$point}.v(sense_p)
      let probe_n[count] = {$point}.v(sense_n)
      let probe_out[count] = {$point}.v(out)
      destroy $point
      let middle_x = probe_p[count] - probe_n[count]
      if abs(probe_out[count] - slope * middle_x - intercept) gt 1m
        let far_i = middle
      else
        let near_i = middle
      end
      let count = count + 1
      let halving = halving + 1
    end
  end
  let side = side + 1
end

* coarse and bisection points in one table
let rows = length(x) + count
let table_i = vector(rows)
let table_p = vector(rows)
let table_n = vector(rows)
let table_out = vector(rows)
let row = 0
while row lt rows
  if row lt length(x)
    let table_i[row] = start + step * row
    let table_p[row] = v(sense_p)[row]
    let table_n[row] = v(sense_n)[row]
    let table_out[row] = v(out)[row]
  else
    let table_i[row] = probe_i[row - length(x)]
    let table_p[row] = probe_p[row - length(x)]
    let table_n[row] = probe_n[row - length(x)]
    let table_out[row] = probe_out[row - length(x)]
  end
  let row = row + 1
end
setplot new
let isense = {$sweep}.table_i
let out = {$sweep}.table_out
let sense_p = {$sweep}.table_p
let sense_n = {$sweep}.table_n
wrdata range.dat out sense_p sense_n
.endc
.end
