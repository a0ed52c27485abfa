* Output error set by the feedback divider's ratio

.include ../netlist/ldo_divider.sp

vout VOUT 0 1.2
xdut VOUT 0 FB ldo_divider

.control
op

* Scale VOUT to where FB meets the 0.6 V reference
let vout_error_signed_mv = 1000 * (0.6 * v(VOUT) / v(FB) - v(VOUT))
let vout_error_mv = abs(vout_error_signed_mv)
echo "vout_error_mv = $&vout_error_mv"
echo "vout_error_signed_mv = $&vout_error_signed_mv"
.endc
