.subckt xosc_ctrl CLKRAW EN RANGE AMPOK STARTED EN_ANA RANGE_Q CLK_EN READY

* BRIDGES AND LOGIC
* XSPICE would put 1 ns of delay on each of these, so every delay is given.
* An unknown output shows as VDD/2.
aadc [CLKRAW EN RANGE AMPOK STARTED] [d_clk d_en d_range d_ampok d_started] ctrl_adc
alogic [d_clk d_en d_range d_ampok d_started] [d_en_ana d_range_q d_clk_en d_ready] ctrl_logic
adac [d_en_ana d_range_q d_clk_en d_ready] [EN_ANA RANGE_Q CLK_EN READY] ctrl_dac

.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
* The sign-off tool replaces $ROOT by the project root. The vvp is built from the root by
* iverilog -g2012 -o build/rtl/xosc_ctrl.vvp rtl/xosc_ctrl.sv
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/xosc_ctrl.vvp"] delay=10p)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)

.ends xosc_ctrl
