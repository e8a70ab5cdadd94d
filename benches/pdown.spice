* pdown: power-down current of the whole IP with EN low
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU and a 4 ns largest step, as benches/tran.py (reasons there)
.option klu
Vdd vdd 0 pwl(0 0 1u {vdd})
Vref vref 0 pwl(0 0 1u {vdd})
Vdrv vdrv 0 pwl(0 0 1u {vdd})
* the chip's bias generator on its own supply; Vpin reads the IBIAS pin's current
Xref vref 0 iout iref_cgm
Vpin iout ibias 0
Ven en_s 0 pwl(0 0 6u 0 6.001u {vdd} 25u {vdd} 25.001u 0)
Xen vdrv 0 en_s en wien_drv
Xcode vdrv 0 c7 c6 c5 c4 c3 c2 c1 c0 wien_code code=93
Xdut vdd 0 en ibias c7 c6 c5 c4 c3 c2 c1 c0 clk wien_top
Xload vdrv 0 clk wien_clkload
* power-up state with EN low: the clock buffer's latch open (gate low); see wien_clkbuf
.nodeset v(xdut.xbuf.gate)=0
.control
set num_threads=1
save v(clk) vdd#branch vpin#branch
tran 4n 45u 0 4n
meas tran ion avg vdd#branch from=15u to=24u
meas tran ivdd avg vdd#branch from=35u to=45u
meas tran ipin avg vpin#branch from=35u to=45u
meas tran clkmax max v(clk) from=30u to=45u
let idd_on_ua = -1e6 * ion
let ipd_vdd_na = -1e9 * ivdd
let ipd_pin_na = 1e9 * ipin
let ipd_na = ipd_vdd_na + ipd_pin_na
let clk_pd_mv = 1e3 * clkmax
echo "idd_on_ua = $&idd_on_ua"
echo "ipd_vdd_na = $&ipd_vdd_na"
echo "ipd_pin_na = $&ipd_pin_na"
echo "ipd_na = $&ipd_na"
echo "clk_pd_mv = $&clk_pd_mv"
.endc
.end
