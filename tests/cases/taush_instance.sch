v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {taush.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -80 0 0 {name=p1 lab=net_vsense}
C {lab_pin.sym} -150 -40 0 0 {name=p2 lab=net_vref}
C {lab_pin.sym} -150 0 0 0 {name=p3 lab=net_clk}
C {lab_pin.sym} -150 40 0 0 {name=p4 lab=net_en}
C {lab_pin.sym} -150 80 0 0 {name=p5 lab=net_ibias}
C {lab_pin.sym} 150 0 0 1 {name=p6 lab=net_out}
C {lab_pin.sym} 0 -130 0 0 {name=p7 lab=net_vdd}
C {lab_pin.sym} 0 130 0 0 {name=p8 lab=net_vss}
