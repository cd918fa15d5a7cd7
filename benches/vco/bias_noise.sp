vco: noise of the ring's band and tuning bias paths into copies of its headers and footers

.include $ROOT/benches/driver.sp

.param band=10
.param band_range=4
.param control=0.39

* the copies' drains sit at the mean voltages of a stage's top and bottom nodes
.param top=0.535
.param bottom=0.143

* sizes of the ring_stage headers and footers
.param band_header_fins=112
.param band_header_length=40n
.param tuning_header_fins=24
.param tuning_header_length=40n
.param band_footer_fins=112
.param band_footer_length=40n
.param tuning_footer_fins=24
.param tuning_footer_length=40n

* quiet=1 takes the copies' own noise out, so that each output carries its bias path's noise
* alone; the bench then supplies pmos_lvt_quiet and nmos_lvt_quiet, the kit's lvt cards with
* their thermal and flicker noise set to zero
.param quiet=0

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}

vdac_supply vdd_dac 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}
vcontrol vctrl 0 dc {control} ac 1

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
Cwire_vbp vbp 0 {1f*wire_scale}
Cwire_vbn vbn 0 {1f*wire_scale}
Cwire_vtp vtp 0 {1f*wire_scale}
Cwire_vtn vtn 0 {1f*wire_scale}

* four stages of headers and footers, named after the cell's devices
.if (quiet == 1)
NN1_1 N1_1_drain vbp vdd_dac vdd_dac pmos_lvt_quiet l={band_header_length} nfin={band_header_fins}
NN1_2 N1_2_drain vbp vdd_dac vdd_dac pmos_lvt_quiet l={band_header_length} nfin={band_header_fins}
NN1_3 N1_3_drain vbp vdd_dac vdd_dac pmos_lvt_quiet l={band_header_length} nfin={band_header_fins}
NN1_4 N1_4_drain vbp vdd_dac vdd_dac pmos_lvt_quiet l={band_header_length} nfin={band_header_fins}
NN11_1 N11_1_drain vtp vdd_dac vdd_dac pmos_lvt_quiet l={tuning_header_length} nfin={tuning_header_fins}
NN11_2 N11_2_drain vtp vdd_dac vdd_dac pmos_lvt_quiet l={tuning_header_length} nfin={tuning_header_fins}
NN11_3 N11_3_drain vtp vdd_dac vdd_dac pmos_lvt_quiet l={tuning_header_length} nfin={tuning_header_fins}
NN11_4 N11_4_drain vtp vdd_dac vdd_dac pmos_lvt_quiet l={tuning_header_length} nfin={tuning_header_fins}
NN2_1 N2_1_drain vbn 0 0 nmos_lvt_quiet l={band_footer_length} nfin={band_footer_fins}
NN2_2 N2_2_drain vbn 0 0 nmos_lvt_quiet l={band_footer_length} nfin={band_footer_fins}
NN2_3 N2_3_drain vbn 0 0 nmos_lvt_quiet l={band_footer_length} nfin={band_footer_fins}
NN2_4 N2_4_drain vbn 0 0 nmos_lvt_quiet l={band_footer_length} nfin={band_footer_fins}
NN12_1 N12_1_drain vtn 0 0 nmos_lvt_quiet l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_2 N12_2_drain vtn 0 0 nmos_lvt_quiet l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_3 N12_3_drain vtn 0 0 nmos_lvt_quiet l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_4 N12_4_drain vtn 0 0 nmos_lvt_quiet l={tuning_footer_length} nfin={tuning_footer_fins}
.else
NN1_1 N1_1_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
NN1_2 N1_2_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
NN1_3 N1_3_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
NN1_4 N1_4_drain vbp vdd_dac vdd_dac pmos_lvt l={band_header_length} nfin={band_header_fins}
NN11_1 N11_1_drain vtp vdd_dac vdd_dac pmos_lvt l={tuning_header_length} nfin={tuning_header_fins}
NN11_2 N11_2_drain vtp vdd_dac vdd_dac pmos_lvt l={tuning_header_length} nfin={tuning_header_fins}
NN11_3 N11_3_drain vtp vdd_dac vdd_dac pmos_lvt l={tuning_header_length} nfin={tuning_header_fins}
NN11_4 N11_4_drain vtp vdd_dac vdd_dac pmos_lvt l={tuning_header_length} nfin={tuning_header_fins}
NN2_1 N2_1_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
NN2_2 N2_2_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
NN2_3 N2_3_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
NN2_4 N2_4_drain vbn 0 0 nmos_lvt l={band_footer_length} nfin={band_footer_fins}
NN12_1 N12_1_drain vtn 0 0 nmos_lvt l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_2 N12_2_drain vtn 0 0 nmos_lvt l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_3 N12_3_drain vtn 0 0 nmos_lvt l={tuning_footer_length} nfin={tuning_footer_fins}
NN12_4 N12_4_drain vtn 0 0 nmos_lvt l={tuning_footer_length} nfin={tuning_footer_fins}
.endif
vsense_N1_1 N1_1_drain 0 {top}
vsense_N1_2 N1_2_drain 0 {top}
vsense_N1_3 N1_3_drain 0 {top}
vsense_N1_4 N1_4_drain 0 {top}
vsense_N11_1 N11_1_drain 0 {top}
vsense_N11_2 N11_2_drain 0 {top}
vsense_N11_3 N11_3_drain 0 {top}
vsense_N11_4 N11_4_drain 0 {top}
vsense_N2_1 N2_1_drain 0 {bottom}
vsense_N2_2 N2_2_drain 0 {bottom}
vsense_N2_3 N2_3_drain 0 {bottom}
vsense_N2_4 N2_4_drain 0 {bottom}
vsense_N12_1 N12_1_drain 0 {bottom}
vsense_N12_2 N12_2_drain 0 {bottom}
vsense_N12_3 N12_3_drain 0 {bottom}
vsense_N12_4 N12_4_drain 0 {bottom}

* each path's current into one stage, the mean of its header and footer currents
Hband band_sense 0 poly(8) vsense_N1_1 vsense_N1_2 vsense_N1_3 vsense_N1_4 vsense_N2_1 vsense_N2_2 vsense_N2_3 vsense_N2_4
+ 0 0.5 0.5 0.5 0.5 -0.5 -0.5 -0.5 -0.5
Htuning tuning_sense 0 poly(8) vsense_N11_1 vsense_N11_2 vsense_N11_3 vsense_N11_4 vsense_N12_1 vsense_N12_2 vsense_N12_3 vsense_N12_4
+ 0 0.5 0.5 0.5 0.5 -0.5 -0.5 -0.5 -0.5
Htotal total_sense 0 poly(16) vsense_N1_1 vsense_N1_2 vsense_N1_3 vsense_N1_4 vsense_N2_1 vsense_N2_2 vsense_N2_3 vsense_N2_4
+ vsense_N11_1 vsense_N11_2 vsense_N11_3 vsense_N11_4 vsense_N12_1 vsense_N12_2 vsense_N12_3 vsense_N12_4
+ 0 0.5 0.5 0.5 0.5 -0.5 -0.5 -0.5 -0.5 0.5 0.5 0.5 0.5 -0.5 -0.5 -0.5 -0.5

.control
op
print v(total_sense)

* each noise run adds a density plot and an integrated one, so the densities are noise1 and noise3
noise v(band_sense) vcontrol dec 20 1k 1g
setplot noise1
wrdata band_noise.txt onoise_spectrum
setplot const
noise v(tuning_sense) vcontrol dec 20 1k 1g
setplot noise3
wrdata tuning_noise.txt onoise_spectrum
setplot const

* bias current and the offset across the filter resistors
op
let total = v(total_sense)
let offset_n = 1e3*(v(vbn) - v(xdac.diode_n))
let offset_p = 1e3*(v(vbp) - v(xdac.diode_p))
echo "sense_current = $&total"
echo "filter_offset_n_mv = $&offset_n"
echo "filter_offset_p_mv = $&offset_p"
.endc
.end
