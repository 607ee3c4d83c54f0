.subckt xosc XI XO EN RANGE CLK READY VDD VSS

* ANALOG PART
xanalog XI XO en_ana range_q clk_raw AMPOK started VDD VSS xosc_analog

* CONTROL
xctrl clk_raw EN RANGE AMPOK started en_ana range_q clk_en READY xosc_ctrl
xgate CLK clk_raw clk_en VDD VSS sg13g2_lgcp_1

* WIRE LOADS
xw_clk_en clk_en VSS cparasitic c=5f
xw_clk CLK VSS cparasitic c=10f

.ends xosc

* The analog blocks with their enable inverters and the routing between them. The
* amplitude benches drive EN_ANA and RANGE_Q from tie cells, since the logic only
* holds them there.
.subckt xosc_analog XI XO EN_ANA RANGE_Q CLK_RAW AMPOK STARTED VDD VSS

* ANALOG BLOCKS
xreg XI EN_ANA en_ana_b VBP AMPOK STARTED VDD VSS xosc_reg
xmirror VBP XO ICLK RANGE_Q range_q_b VDD VSS xosc_mirror
xcore XI XO RANGE_Q range_q_b EN_ANA en_ana_b VDD VSS xosc_core
xclkext XI ICLK EN_ANA en_ana_b CLK_RAW VDD VSS xosc_clkext

* COMPLEMENTS
xinv_en en_ana_b EN_ANA VDD VSS sg13g2_inv_1
xinv_range range_q_b RANGE_Q VDD VSS sg13g2_inv_1

* WIRE LOADS
* Estimated routing between the blocks.
xw_vbp VBP VSS cparasitic c=30f
xw_iclk ICLK VSS cparasitic c=15f
xw_ampok AMPOK VSS cparasitic c=10f
xw_clk_raw CLK_RAW VSS cparasitic c=15f
xw_en_ana EN_ANA VSS cparasitic c=20f
xw_en_ana_b en_ana_b VSS cparasitic c=20f
xw_range_q RANGE_Q VSS cparasitic c=15f
xw_range_q_b range_q_b VSS cparasitic c=15f
xw_xi XI VSS cparasitic c=40f
xw_xo XO VSS cparasitic c=40f

.ends xosc_analog
