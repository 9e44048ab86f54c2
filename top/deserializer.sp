* deserializer: eight retimers, one divider and eight 1:4 demultiplexers
.subckt deserializer q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 clk_rt clk_rt_b rst data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 word_clk vdd vss

* retiming
* Slicers 0 and 3 of each kind are taken on the falling edge of the retiming clock,
* slicers 1 and 2 on the rising edge. Stream 0 then takes one more rising edge so that
* the demultiplexers see bit m of every stream at the same clock edge.
xret_d0 q_d0 clk_rt_b data_early0 vdd vss retimer
xret_d0_late data_early0 clk_rt data_retimed0 vdd vss retimer
xret_d1 q_d1 clk_rt data_retimed1 vdd vss retimer
xret_d2 q_d2 clk_rt data_retimed2 vdd vss retimer
xret_d3 q_d3 clk_rt_b data_retimed3 vdd vss retimer
xret_e0 q_e0 clk_rt_b edge_early0 vdd vss retimer
xret_e0_late edge_early0 clk_rt edge_retimed0 vdd vss retimer
xret_e1 q_e1 clk_rt edge_retimed1 vdd vss retimer
xret_e2 q_e2 clk_rt edge_retimed2 vdd vss retimer
xret_e3 q_e3 clk_rt_b edge_retimed3 vdd vss retimer

* word clock
xdiv clk_rt rst div2 word_clk vdd vss clkdiv

* demultiplexers, q0 the earliest cycle of the word
xdemux_d0 data_retimed0 clk_rt div2 word_clk data12 data8 data4 data0 vdd vss demux4
xdemux_d1 data_retimed1 clk_rt div2 word_clk data13 data9 data5 data1 vdd vss demux4
xdemux_d2 data_retimed2 clk_rt div2 word_clk data14 data10 data6 data2 vdd vss demux4
xdemux_d3 data_retimed3 clk_rt div2 word_clk data15 data11 data7 data3 vdd vss demux4
xdemux_e0 edge_retimed0 clk_rt div2 word_clk edge12 edge8 edge4 edge0 vdd vss demux4
xdemux_e1 edge_retimed1 clk_rt div2 word_clk edge13 edge9 edge5 edge1 vdd vss demux4
xdemux_e2 edge_retimed2 clk_rt div2 word_clk edge14 edge10 edge6 edge2 vdd vss demux4
xdemux_e3 edge_retimed3 clk_rt div2 word_clk edge15 edge11 edge7 edge3 vdd vss demux4
.ends deserializer
