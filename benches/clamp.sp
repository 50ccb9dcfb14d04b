dewprobe_clamp: leakage of the clamp devices and the series resistance R_s

* R_s: node held at the level, pad 0.1 mV above it
xres node_r pad_r vdd 0 dewprobe_clamp
vnode_r node_r 0 0.95
vpad_r pad_r 0 0.9501

* leakage: node held at the level, pad open, each clamp rail on its own source
xleak node_l pad_l vdd_l vss_l dewprobe_clamp
vnode_l node_l 0 0.95
vdd_l vdd_l 0 {vdd}
vss_l vss_l 0 0

vdd vdd 0 {vdd}

.control
op
* vectors in the const plot outlive the plot of each operating point
setplot const
let supply = op1.v(vdd)
let rs_min = 1e9
let rs_max = 0
let leak_max = 0
let cases = 0

* R_s over the pad's range while reading
foreach level 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter vnode_r dc = $level
  alter vpad_r dc = $level + 0.0001
  op
  let rs = 0.0001 / (-i(vpad_r))
  if rs < const.rs_min
    let const.rs_min = rs
  end
  if rs > const.rs_max
    let const.rs_max = rs
  end
  let const.cases = const.cases + 1
end

* The node can sit anywhere from vss to vdd while the output switch is open,
* so the leakage is taken over the whole supply.
foreach share 0 0.25 0.5 0.75 1
  let level = $share * const.supply
  alter vnode_l dc = $&level
  op
  let leak = max(abs(i(vdd_l)), abs(i(vss_l)))
  if leak > const.leak_max
    let const.leak_max = leak
  end
  let const.cases = const.cases + 1
end

if const.cases < 16
  echo "clamp: only $&const.cases of 16 cases ran"
  quit 2
end
echo "rs_min_ohm = $&const.rs_min"
echo "rs_max_ohm = $&const.rs_max"
let clamp_leak_na = const.leak_max * 1e9
echo "clamp_leak_na = $&clamp_leak_na"
.endc

.end
