clockgen at 50 kHz: phase period, swing, break-before-make and supply power
.param tclk=20u cwire=5f

Xdut clk_ext pump_off ckp ckn ckbp ckbn vinc 0 clockgen

* supply comes up at 1 us from every node at 0 V
Vinc vinc 0 pwl(0 0 1u 0 2u {vdd})
Vclk clk_ext 0 pulse(0 {vdd} 10u 20n 20n {tclk / 2 - 20n} {tclk})
Voff pump_off 0 0

* one minimal gate-tied-bulk inverter and 5 fF per phase, far lighter than the driver's input, with the
* inverters on a supply of their own so that I(VINC) is the clock path's
Vload vload 0 {vdd}
Xckp ckp ckp_load vload 0 gtb_inv
Xckn ckn ckn_load vload 0 gtb_inv
Xckbp ckbp ckbp_load vload 0 gtb_inv
Xckbn ckbn ckbn_load vload 0 gtb_inv
Cckp ckp 0 {cwire}
Cckn ckn 0 {cwire}
Cckbp ckbp 0 {cwire}
Cckbn ckbn 0 {cwire}

.control
set noaskquit
tran 10n 410u 0 10n uic

let half = vecmax(v(vinc)) / 2
let t_from = 60u
let t_to = 400u
let n = length(time)
let window = (time gt t_from) and (time lt t_to)
let inside = window[1,n-1] and window[0,n-2]

* swing of every output
let swing_low_pct = 0
let swing_high_pct = 100
foreach out ckp ckn ckbp ckbn
  let low = vecmin(v($out) + (1 - window) * 10) / (2 * half) * 100
  let high = vecmax(v($out) * window) / (2 * half) * 100
  if low > swing_low_pct
    let swing_low_pct = low
  end
  if high < swing_high_pct
    let swing_high_pct = high
  end
end

* one CKN transition per rising CLK_EXT edge; the clock edges are counted in a window moved back by the delay
* from a clock edge to the CKN edge it causes, which reaches several microseconds in the cold
let above = v(ckn) gt half
let ckn_edges = mean(inside and (above[1,n-1] ne above[0,n-2])) * (n - 1)
let ckn_rises = mean(inside and above[1,n-1] and not above[0,n-2]) * (n - 1)
meas tran t_ckn when v(ckn)=$&half cross=1 td=$&t_from
let above = v(clk_ext) gt half
let clk_rises = above[1,n-1] and not above[0,n-2]
let t_cause = vecmax(clk_rises * (time[1,n-1] lt t_ckn) * time[1,n-1])
let delay = t_ckn - t_cause
let moved = (time[1,n-1] gt t_from - delay) and (time[1,n-1] lt t_to - delay)
let clk_edges = mean(moved and clk_rises) * (n - 1)
let missed_edges = clk_edges - ckn_edges

* period from successive CKN rises
meas tran t_first when v(ckn)=$&half rise=1 td=$&t_from
let t_last = t_first
let period_min_us = 1e9
let period_max_us = 0
let k = 2
while k <= ckn_rises
  meas tran t_next when v(ckn)=$&half rise=$&k td=$&t_from
  let period = (t_next - t_last) * 1e6
  if period < period_min_us
    let period_min_us = period
  end
  if period > period_max_us
    let period_max_us = period
  end
  let t_last = t_next
  let k = k + 1
end
let period_us = (t_last - t_first) / (ckn_rises - 1) * 1e6

* each pair gives the time from an edge of the first output to the nearest following edge of the second, and the
* search starts 5 us early so that an edge that comes too soon reads as negative
set names = ( ck_rise ck_fall ckb_rise ckb_fall ck_low ckb_low )
set froms = ( ckn ckp ckbn ckbp ckn ckbn )
set from_rises = ( 0 1 0 1 1 1 )
set tos = ( ckp ckn ckbp ckbn ckbp ckp )
set to_dirs = ( fall rise fall rise fall fall )
let least = vector(6)
let most = vector(6)
let j = 1
while j <= 6
  set from = $froms[$&j]
  let rising = $from_rises[$&j]
  let above = v($from) gt half
  let up = mean(inside and above[1,n-1] and not above[0,n-2]) * (n - 1)
  let down = mean(inside and above[0,n-2] and not above[1,n-1]) * (n - 1)
  let count = rising * up + (1 - rising) * down
  set from_dir = fall
  if rising > 0
    set from_dir = rise
  end
  set to = $tos[$&j]
  set to_dir = $to_dirs[$&j]
  let least[j - 1] = 1e9
  let most[j - 1] = -1e9
  let k = 1
  while k <= count
    meas tran t_from_edge when v($from)=$&half $from_dir=$&k td=$&t_from
    let t_search = t_from_edge - 5u
    meas tran t_to_edge when v($to)=$&half $to_dir=1 td=$&t_search
    let delta = (t_to_edge - t_from_edge) * 1e6
    if delta < least[j - 1]
      let least[j - 1] = delta
    end
    if delta > most[j - 1]
      let most[j - 1] = delta
    end
    let k = k + 1
  end
  let j = j + 1
end
let gap_ck_rise_us = least[0]
let gap_ck_fall_us = least[1]
let gap_ckb_rise_us = least[2]
let gap_ckb_fall_us = least[3]
let float_us = most[0]
let j = 1
while j < 4
  if most[j] > float_us
    let float_us = most[j]
  end
  let j = j + 1
end

* plate pull-down ahead of the other plate's pull-up leaves both low, and behind it both high
let both_low_us = 0
let both_high_us = 0
let j = 4
while j < 6
  if most[j] > both_low_us
    let both_low_us = most[j]
  end
  if -least[j] > both_high_us
    let both_high_us = -least[j]
  end
  let j = j + 1
end

meas tran i_supply avg i(vinc) from=$&t_from to=$&t_to
let p_nw = -i_supply * 2 * half * 1e9

print period_us period_min_us period_max_us swing_low_pct swing_high_pct clk_edges ckn_edges missed_edges
print gap_ck_rise_us gap_ck_fall_us gap_ckb_rise_us gap_ckb_fall_us float_us both_low_us both_high_us p_nw
.endc

.end
