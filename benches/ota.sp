ota bench: leak_ota current into vg against x - u

* supply and bias
vsup vsup 0 {vdd}
rsup vsup vdd 1
.param ibias_pin=50n
iib ibias 0 {ibias_pin}
cib ibias 0 1p
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree

* the block: x swept, u through 10 kohm, vg held and its current read
xdut x u vg nb_ota vdd 0 leak_ota
vx x 0 0.9
vu usrc 0 0.9
ru usrc u 10k
vvg vg 0 0.5

.control
set num_threads=1
save v(x) i(vvg)
let ulist = vector(3)
let ulist[0] = 0.6
let ulist[1] = 0.9
let ulist[2] = 1.2
let ok = 1
let j = 0
while j < 3
  let uv = ulist[j]
  let xlo = uv - 0.6
  let xhi = uv + 0.6
  alter vu dc = $&uv
  dc vx $&xlo $&xhi 0.001
  * current into vg, positive when the block sources
  let iv = i(vvg)
  let xv = v(x)
  let n = length(iv)
  * the one rising zero crossing
  let kc = -1
  let nc = 0
  let k = 1
  while k < n
    if iv[k-1] <= 0
      if iv[k] > 0
        let kc = k
        let nc = nc + 1
      end
    end
    let k = k + 1
  end
  if nc = 1
    let xb = xv[kc-1] - iv[kc-1] * (xv[kc] - xv[kc-1]) / (iv[kc] - iv[kc-1])
    let vm = (xb - uv) * 1000
    if j = 0
      echo "vm_u06_mv = $&vm"
    end
    if j = 2
      echo "vm_u12_mv = $&vm"
    end
    if j = 1
      * slope over +-10 mV of the crossing
      let ka = kc - 10
      let kb = kc + 10
      let gm = (iv[kb] - iv[ka]) / (xv[kb] - xv[ka])
      let gm_ns = gm * 1e9
      let tau_ms = 10e-12 / gm * 1000
      let isrc = iv[n-1] * 1e9
      let isnk = -iv[0] * 1e9
      echo "vm_mv = $&vm"
      echo "gm_ns = $&gm_ns"
      echo "tau_ms = $&tau_ms"
      echo "isrc_na = $&isrc"
      echo "isnk_na = $&isnk"

      * linear range: the smaller saturated current over gm. both ends must
      * have saturated (under 2% of change over their last 100 mV): with the
      * tail off, leakage alone still crosses zero once
      let flat_src = abs(iv[n-1] - iv[n-101]) / abs(iv[n-1])
      let flat_snk = abs(iv[0] - iv[100]) / abs(iv[0])
      if flat_src > 0.02
        echo "error: the source current does not saturate at u = $&uv"
        let ok = 0
      end
      if flat_snk > 0.02
        echo "error: the sink current does not saturate at u = $&uv"
        let ok = 0
      end
      if gm > 0 & isrc > 0 & isnk > 0
        let isat = isrc
        if isnk < isrc
          let isat = isnk
        end
        let vl = isat / gm_ns * 1000
        echo "vl_mv = $&vl"
      else
        echo "error: gm or a saturated current not positive at u = $&uv"
        let ok = 0
      end

      * 10% span: first point outwards, past the slope's own 10 mV, where the
      * current leaves 10% of gm*(x - xb); found by linear interpolation
      let line = gm * (xv - xb)
      let excess = abs(iv - line) - 0.1 * abs(line)
      let side = 0
      while side < 2
        let kf = -1
        if side = 0
          let k = ka
          while k > 0
            if excess[k-1] > 0
              if kf < 0
                let kf = k - 1
              end
            end
            let k = k - 1
          end
        else
          let k = kb
          while k < n - 1
            if excess[k+1] > 0
              if kf < 0
                let kf = k + 1
              end
            end
            let k = k + 1
          end
        end
        if kf < 0
          echo "error: the current never leaves the 10% band on side $&side"
          let ok = 0
        else
          if side = 0
            let kin = kf + 1
          else
            let kin = kf - 1
          end
          if excess[kin] > 0
            echo "error: the 10% band is left inside the slope window on side $&side"
            let ok = 0
          else
            let xs = xv[kin] + (xv[kf] - xv[kin]) * (0 - excess[kin]) / (excess[kf] - excess[kin])
            let span = (xs - xb) * 1000
            if side = 0
              echo "span10_lo_mv = $&span"
            else
              echo "span10_hi_mv = $&span"
            end
          end
        end
        let side = side + 1
      end
    end
  else
    echo "error: $&nc zero crossings of the current at u = $&uv"
    let ok = 0
  end
  * sweep for the model: x - u in V, current into vg in nA, files 0 1 2 for u = 0.6 0.9 1.2
  let ival = iv * 1e9
  let xu = xv - uv
  wrdata ota_sweep_{$&j} xu ival
  let j = j + 1
end

* the dip of vg: out at 0.1 V, x - u = +0.3 V at u = 0.9 V
alter vvg dc = 0.1
alter vu dc = 0.9
alter vx dc = 1.2
op
let i01 = i(vvg) * 1e9
echo "i_out01_na = $&i01"
if ok = 0
  quit 1
end
.endc
.end
