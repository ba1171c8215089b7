Bias loops of the duty-adjust buffer, each broken at the link from its OTA output

vdd vdd 0 {vdd}

* balanced input at the CML common mode, through 50 ohm
vip ip 0 1.2
vin in 0 1.2
rsp ip inp 50
rsn in inn 50

* drawn core; the duty-error block with en low ties phase A's load gate to vfix,
* the loop's settled point at input duty 50 %
xref vdd 0 nb dcc_ref
xcore vdd 0 inp inn vctl vfix nb cp cn dcc_core
xerr vdd 0 0 0 0 nb vctl vfix dcc_err

* estimated wire loads outside the core, as in the whole circuit
cwnb nb 0 40f
cwctl vctl 0 10f
cwfix vfix 0 10f

* Tian probes across the links: swing replica loop (tail gate line ns1), centring loop (vfix)
* The links carry gate current only, so the 0 V sources leave the operating point as it is.
* Nets of the drawn core go by their flat names.
vns1_ota xcore.xbuf_ns1 xcore.xbuf_ns1_ota dc 0 ac 0
ins1_ota 0 xcore.xbuf_ns1_ota dc 0 ac 0
vvfix_ota vfix xcore.xbuf_vfix_ota dc 0 ac 0
ivfix_ota 0 xcore.xbuf_vfix_ota dc 0 ac 0

.control
foreach out ns1_ota vfix_ota
  * voltage injection
  alter v$out acmag=1
  alter i$out acmag=0
  ac dec 40 1e2 1e10
  let tv = -v(xcore.xbuf_$out)/(1 + v(xcore.xbuf_$out))
  set voltage_plot = $curplot

  * current injection
  alter v$out acmag=0
  alter i$out acmag=1
  ac dec 40 1e2 1e10
  let iright = -i(v$out)
  let ti = (1 - iright)/iright
  let loop_gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  alter i$out acmag=0

  * no unity crossing: exit with an error instead of a figure
  if loop_db[0] <= 0
    echo "error: loop at $out: gain below unity at the lowest frequency"
    quit 1
  end
  if loop_db[length(loop_db)-1] >= 0
    echo "error: loop at $out: gain above unity at the highest frequency"
    quit 1
  end

  * first falling crossing of unity, interpolated in log frequency
  let k = 1
  while loop_db[k] > 0
    let k = k + 1
  end
  let above = loop_db[k-1]
  let below = loop_db[k]
  let share = above/(above - below)
  let ugf = exp(ln(frequency[k-1]) + share*(ln(frequency[k]) - ln(frequency[k-1])))
  let phase = loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
  let pm = real(180 + phase)
  let ugf_mhz = real(ugf)/1e6
  let dc_db = real(loop_db[0])
  echo "loop broken at $out"
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&dc_db"
end
.endc
.end
