vco: band current of band_dac into copies of the ring's band headers and footers

.include $ROOT/benches/driver.sp

.param band=10
.param band_range=4
.param control={0.5*vdd}

* the copies' drains sit at the mean voltages of a stage's top and bottom nodes
.param top=0.535
.param bottom=0.143

* sizes of the ring_stage band devices
.param band_header_fins=112
.param band_header_length=40n
.param band_footer_fins=112
.param band_footer_length=40n

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}

vdac_supply vdd_dac 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}
vcontrol vctrl 0 {control}

* band code through logic drivers
vband0_level band0_level 0 {bit0*vdd}
xband0 vdd_drive 0 band0_level band0 driver
vband1_level band1_level 0 {bit1*vdd}
xband1 vdd_drive 0 band1_level band1 driver
vband2_level band2_level 0 {bit2*vdd}
xband2 vdd_drive 0 band2_level band2 driver
vband3_level band3_level 0 {bit3*vdd}
xband3 vdd_drive 0 band3_level band3 driver
vband_fast_level band_fast_level 0 0
xband_fast vdd_drive 0 band_fast_level band_fast driver
Cwire_band0 band0 0 {1f*wire_scale}
Cwire_band1 band1 0 {1f*wire_scale}
Cwire_band2 band2 0 {1f*wire_scale}
Cwire_band3 band3 0 {1f*wire_scale}
Cwire_band_fast band_fast 0 {1f*wire_scale}

* band_range setting, static, each bit through the output resistance of a gate
.param range0={band_range - 2*floor(band_range/2)}
.param range1={floor(band_range/2) - 2*floor(band_range/4)}
.param range2={floor(band_range/4) - 2*floor(band_range/8)}
vband_range0_level band_range0_level 0 {range0*vdd}
Rband_range0 band_range0_level band_range0 1k
Cwire_band_range0 band_range0 0 {1f*wire_scale}
vband_range1_level band_range1_level 0 {range1*vdd}
Rband_range1 band_range1_level band_range1 1k
Cwire_band_range1 band_range1 0 {1f*wire_scale}
vband_range2_level band_range2_level 0 {range2*vdd}
Rband_range2 band_range2_level band_range2 1k
Cwire_band_range2 band_range2 0 {1f*wire_scale}

xdac vdd_dac 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast vbp vbn vtp vtn band_dac

* four stages of band headers and footers, named after the cell's devices
NN1_1 N1_1_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
vsense_N1_1 N1_1_drain 0 {top}
NN1_2 N1_2_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
vsense_N1_2 N1_2_drain 0 {top}
NN1_3 N1_3_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
vsense_N1_3 N1_3_drain 0 {top}
NN1_4 N1_4_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
vsense_N1_4 N1_4_drain 0 {top}
NN2_1 N2_1_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
vsense_N2_1 N2_1_drain 0 {bottom}
NN2_2 N2_2_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
vsense_N2_2 N2_2_drain 0 {bottom}
NN2_3 N2_3_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
vsense_N2_3 N2_3_drain 0 {bottom}
NN2_4 N2_4_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
vsense_N2_4 N2_4_drain 0 {bottom}

.control
op
* the headers' sense sources carry current into the drain, the footers' out of it
let headers = i(vsense_N1_1) + i(vsense_N1_2) + i(vsense_N1_3) + i(vsense_N1_4)
let footers = i(vsense_N2_1) + i(vsense_N2_2) + i(vsense_N2_3) + i(vsense_N2_4)
let band_current = (headers - footers)/2
echo "band_current = $&band_current"
.endc
.end
