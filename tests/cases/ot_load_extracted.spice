* ot_load as Magic extracts it: fingers one by one, source and drain either way round, two dummies
.subckt ot_load VDD DR DN
X0 VDD DR DN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X1 VDD DR DN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X2 VDD DR DR VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X3 VDD DR DR VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X4 VDD DR DN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=17.4 ps=126.96 w=5 l=5
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=5
X7 VDD DR DR VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X8 VDD DR DN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X9 VDD DR DR VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
Cw0 DN DR 4.71788e-15
Cw1 DN VDD 8.69523e-15
Cw2 DN untied_substrate 1.2664e-15
Cw3 DR VDD 3.52223e-14
Cw4 DR untied_substrate 1.98161e-15
Cw5 VDD untied_substrate 6.43641e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ot_load
