.subckt xosc XI XO EN RANGE CLK READY VDD VSS

* ANALOG BLOCKS
xreg XI en_ana en_ana_b VBP AMPOK VDD VSS xosc_reg
xmirror VBP XO ICLK range_q range_q_b VDD VSS xosc_mirror
xcore XI XO range_q range_q_b en_ana en_ana_b VDD VSS xosc_core
xclkext XI ICLK en_ana en_ana_b clk_raw VDD VSS xosc_clkext

* CONTROL
xctrl clk_raw EN RANGE AMPOK en_ana range_q clk_en READY xosc_ctrl
xinv_en en_ana_b en_ana VDD VSS sg13g2_inv_1
xinv_range range_q_b range_q VDD VSS sg13g2_inv_1
xgate CLK clk_raw clk_en VDD VSS sg13g2_lgcp_1

* WIRE LOADS
* Estimated routing between the blocks.
xw_vbp VBP VSS cparasitic c=30f
xw_iclk ICLK VSS cparasitic c=15f
xw_ampok AMPOK VSS cparasitic c=10f
xw_clk_raw clk_raw VSS cparasitic c=15f
xw_clk_en clk_en VSS cparasitic c=5f
xw_en_ana en_ana VSS cparasitic c=20f
xw_en_ana_b en_ana_b VSS cparasitic c=20f
xw_range_q range_q VSS cparasitic c=15f
xw_range_q_b range_q_b VSS cparasitic c=15f
xw_xi XI VSS cparasitic c=40f
xw_xo XO VSS cparasitic c=40f
xw_clk CLK VSS cparasitic c=10f

.ends xosc
