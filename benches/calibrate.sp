eskar calibrate bench
.include $ROOT/spice/eskar_core.spice
.include $ROOT/benches/controller.spice
.include $ROOT/benches/harness.spice
.param trst={4.5/fclk}
.param top_rst_delay=$TOP_RST_DELAY
vip vip_src 0 {vcm}
vin vin_src 0 {vcm}
* continuous conversion, never powered down
vpd pd 0 0
vcont cont 0 {vdd}
vstart start 0 0
.control
set num_threads=1
set xtrtol=7
save v(xdut.top_p) v(xdut.top_n) v(top_rst)
tran 0.5n $STOP uic
wrdata calibrate.dat v(xdut.top_p)-v(xdut.top_n) v(top_rst)
* each value after the kit's corner and mismatch scales, read in the run that calibrates
$PRINTS
.endc
.end
