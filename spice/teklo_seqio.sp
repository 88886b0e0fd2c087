* TEKLO sequencer with its kit-cell crossings

.subckt teklo_seqio vddd vss clk rst_n pd osc_ok bias_en ready timeout

* input cells on vddd
XBclk clk_c clk vddd vss sg13g2_buf_1
XBrst rst_n_c rst_n vddd vss sg13g2_buf_1
XBpd pd_c pd vddd vss sg13g2_buf_1
XBok osc_ok_c osc_ok vddd vss sg13g2_buf_1

* into the logic at vddd/2
Ain [%vd(osc_ok_c vss) %vd(pd_c vss) %vd(rst_n_c vss) %vd(clk_c vss)]
+ [osc_ok_d pd_d rst_n_d clk_d] seqio_in

* RTL in Icarus, first node of each list is the vector MSB
Aseq [osc_ok_d pd_d rst_n_d clk_d] [timeout_d ready_d bias_en_d] seqio_rtl

* back to levels with 20 ps edges
Aout [timeout_d ready_d bias_en_d]
+ [%vd(timeout_a vss) %vd(ready_a vss) %vd(bias_en_a vss)] seqio_out

* output cells on vddd
XBen bias_en bias_en_a vddd vss sg13g2_buf_2
XBrdy ready ready_a vddd vss sg13g2_buf_2
XBto timeout timeout_a vddd vss sg13g2_buf_2

* wire loads
* 5 fF for the short run from the comparator
XCok osc_ok vss cparasitic C=5f
* 10 fF for about 100 um to teklo_bias and to each macro pin
XCen bias_en vss cparasitic C=10f
XCrdy ready vss cparasitic C=10f
XCto timeout vss cparasitic C=10f

* Every bridge and d_cosim delay is set to 1 ps, because the default 1 ns
* would add to the wake-up time and hide the combinational bias_en path.
.model seqio_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1e-12 fall_delay=1e-12
.model seqio_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/teklo_seq.vvp"]
+ delay=1e-12
.model seqio_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=20e-12 t_fall=20e-12

.ends teklo_seqio
