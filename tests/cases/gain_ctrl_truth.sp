gain_ctrl truth table on kit cells

* supply
vsupply vdd 0 {vdd}

* Inputs count through all eight states with en as the fastest bit, so both en
* edges are seen under several gain codes. Each state lasts 2 ns with 100 ps edges.
ven en_drive 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
vgain0 gain0_drive 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vgain1 gain1_drive 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
ren en_drive en 1k
rgain0 gain0_drive gain0 1k
rgain1 gain1_drive gain1 1k

xdut en gain1 gain0 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 bias_en vdd 0 gain_ctrl

* switch gate loads
con3 grp_on3 0 30f
con2 grp_on2 0 30f
con1 grp_on1 0 30f
con0 grp_on0 0 30f
coff3 grp_off3 0 30f
coff2 grp_off2 0 30f
coff1 grp_off1 0 30f
coff0 grp_off0 0 30f
cbias bias_en 0 30f

.control
tran 10p 16n
linearize

* Errors start at the full count and each passing check takes one off, so a
* check that never runs still shows as an error.
let rail = vecmax(v(vdd))
let errors = 72
let state = 0
while state < 8
  let en_bit = state - 2 * floor(state / 2)
  let gain0_bit = floor(state / 2) - 2 * floor(state / 4)
  let gain1_bit = floor(state / 4)
  let want_grp_on3 = en_bit * gain1_bit * gain0_bit
  let want_grp_on2 = en_bit * gain1_bit
  let want_grp_on1 = en_bit * (gain1_bit + gain0_bit - gain1_bit * gain0_bit)
  let want_grp_on0 = en_bit
  let want_grp_off3 = 1 - want_grp_on3
  let want_grp_off2 = 1 - want_grp_on2
  let want_grp_off1 = 1 - want_grp_on1
  let want_grp_off0 = 1 - want_grp_on0
  let want_bias_en = en_bit

  * settled part of the state, from 1 ns after its edges to its end
  let first = (state * 2n + 1n) / 10p
  let last = (state * 2n + 1.95n) / 10p
  foreach output grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 bias_en
    let low = vecmin(v($output)[first, last])
    let high = vecmax(v($output)[first, last])
    if want_$output > 0.5
      if low > 0.9 * rail
        let errors = errors - 1
      end
    else
      if high < 0.1 * rail
        let errors = errors - 1
      end
    end
  end
  let state = state + 1
end

echo "truth_errors = $&errors"
.endc

.end
