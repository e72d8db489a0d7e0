Ladrix offset: differential output offset at the four codes, zero input
.include ../circuits/vga_channel.spice
.param vdd=1.2
.param code1=0 code2=0 code4=0

vsupply vdd 0 {vdd}

vsource_cm cm 0 0.6
rsource_p cm inp 500
rsource_n cm inn 500
vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
ven1 en1 0 {vdd*code1}
ven2 en2 0 {vdd*code2}
ven4 en4 0 {vdd*code4}
xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

* rf alone, biased as in the channel, to turn its drop into the pair's gate current
vfeedback_sum sum 0 0.41
vfeedback_out out 0 0.40
xfeedback 0 sum out 0 vga_feedback

.control
save outp outn ref xdut.sum_p xdut.sum_n vfeedback_sum#branch
set bits1 = ( 0 1 1 1 )
set bits2 = ( 0 0 1 1 )
set bits4 = ( 0 0 0 1 )
let gate_current = 0
let cm_error = 0
let code_shift = 0
let offset_code0 = 0
foreach code 0 1 2 3
  let bit = $code + 1
  alterparam code1 = $bits1[$&bit]
  alterparam code2 = $bits2[$&bit]
  alterparam code4 = $bits4[$&bit]
  reset
  tran 10n 2u
  let out = v(outp) - v(outn)
  let drop_p = v(xdut.sum_p) - v(outn)
  let drop_n = v(xdut.sum_n) - v(outp)
  meas tran offset_v avg out from=1u to=2u
  meas tran sum_p_v avg drop_p from=1u to=2u
  meas tran sum_n_v avg drop_n from=1u to=2u
  meas tran feedback_a avg vfeedback_sum#branch from=1u to=2u
  let common = (v(outp) + v(outn))/2 - v(ref)
  meas tran common_v avg common from=1u to=2u
  let offset_mv = offset_v*1e3
  echo offset_code{$code}_mv = $&offset_mv

* how far the dc output moves with the code, against code 0
  if $code = 0
    let offset_code0 = offset_mv
  end
  let code_shift = max(code_shift, abs(offset_mv - offset_code0))

* each side's drop across rf, against rf measured at this corner
  let rf = -0.01/feedback_a
  let current_na = max(abs(sum_p_v), abs(sum_n_v))/rf*1e9
  let gate_current = max(gate_current, current_na)

* output common mode against the reference, the largest at any code
  if abs(common_v) > abs(cm_error)
    let cm_error = common_v
  end
end
echo gate_current_na = $&gate_current
echo code_shift_mv = $&code_shift
let output_cm_error_mv = cm_error*1e3
echo output_cm_error_mv = $&output_cm_error_mv
.endc
.end
