* Gasket-Steer whole DAC at 200 MS/s: function, full scale, stage swing, power, cascode and load triode margins, gain drift
vsupply avdd 0 {vdd}
iref avdd iref 40u

* first code 255
.param first_high=1
.include $ROOT/benches/dac_fixture.spice
.include $ROOT/benches/first_code.spice

* clock, rising 50% point at 0.2 ns past each 5 ns boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p 2.4n 5n)

* data, changed at the falling clock edge, one code a period from 0 ns
* 255 right after the operating point, 22 full-scale toggles, then the 39 codes of the code
* check, whose endpoints are the last 0 and 255 (at 305 and 310 ns)
* codes: 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 127 128 127 128 1 2 3 4 8 12 16 32 48 64 128 192 85 170 51 204 102 153 17 34 68 136 255 254 253 252 191 63 192 0 240 15 165 0 255
vd7 din7 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 112.65n {vdd} 112.75n 0 117.65n 0 117.75n {vdd}
+ 122.65n {vdd} 122.75n 0 127.65n 0 127.75n {vdd} 132.65n {vdd} 132.75n 0 182.65n 0 182.75n {vdd}
+ 192.65n {vdd} 192.75n 0 197.65n 0 197.75n {vdd} 202.65n {vdd} 202.75n 0 207.65n 0 207.75n {vdd}
+ 212.65n {vdd} 212.75n 0 217.65n 0 217.75n {vdd} 222.65n {vdd} 222.75n 0 237.65n 0 237.75n {vdd}
+ 267.65n {vdd} 267.75n 0 272.65n 0 272.75n {vdd} 277.65n {vdd} 277.75n 0 282.65n 0 282.75n {vdd}
+ 287.65n {vdd} 287.75n 0 292.65n 0 292.75n {vdd} 297.65n {vdd} 297.75n 0 302.65n 0 302.75n {vdd})
vd6 din6 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 177.65n 0 177.75n {vdd} 182.65n {vdd} 182.75n 0 187.65n 0 187.75n {vdd}
+ 197.65n {vdd} 197.75n 0 207.65n 0 207.75n {vdd} 217.65n {vdd} 217.75n 0 232.65n 0 232.75n {vdd}
+ 237.65n {vdd} 237.75n 0 242.65n 0 242.75n {vdd} 262.65n {vdd} 262.75n 0 272.65n 0 272.75n {vdd}
+ 277.65n {vdd} 277.75n 0 282.65n 0 282.75n {vdd} 287.65n {vdd} 287.75n 0 302.65n 0 302.75n {vdd})
vd5 din5 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 167.65n 0 167.75n {vdd} 177.65n {vdd} 177.75n 0 197.65n 0 197.75n {vdd}
+ 207.65n {vdd} 207.75n 0 212.65n 0 212.75n {vdd} 217.65n {vdd} 217.75n 0 227.65n 0 227.75n {vdd}
+ 232.65n {vdd} 232.75n 0 242.65n 0 242.75n {vdd} 272.65n {vdd} 272.75n 0 282.65n 0 282.75n {vdd}
+ 287.65n {vdd} 287.75n 0 292.65n 0 292.75n {vdd} 297.65n {vdd} 297.75n 0 302.65n 0 302.75n {vdd})
vd4 din4 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 162.65n 0 162.75n {vdd} 167.65n {vdd} 167.75n 0 172.65n 0 172.75n {vdd}
+ 177.65n {vdd} 177.75n 0 192.65n 0 192.75n {vdd} 197.65n {vdd} 197.75n 0 202.65n 0 202.75n {vdd}
+ 207.65n {vdd} 207.75n 0 217.65n 0 217.75n {vdd} 227.65n {vdd} 227.75n 0 242.65n 0 242.75n {vdd}
+ 272.65n {vdd} 272.75n 0 282.65n 0 282.75n {vdd} 287.65n {vdd} 287.75n 0 302.65n 0 302.75n {vdd})
vd3 din3 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 152.65n 0 152.75n {vdd} 162.65n {vdd} 162.75n 0 197.65n 0 197.75n {vdd}
+ 202.65n {vdd} 202.75n 0 207.65n 0 207.75n {vdd} 212.65n {vdd} 212.75n 0 217.65n 0 217.75n {vdd}
+ 222.65n {vdd} 222.75n 0 237.65n 0 237.75n {vdd} 272.65n {vdd} 272.75n 0 287.65n 0 287.75n {vdd}
+ 292.65n {vdd} 292.75n 0 302.65n 0 302.75n {vdd})
vd2 din2 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 147.65n 0 147.75n {vdd} 152.65n {vdd} 152.75n 0 157.65n 0 157.75n {vdd}
+ 162.65n {vdd} 162.75n 0 192.65n 0 192.75n {vdd} 197.65n {vdd} 197.75n 0 207.65n 0 207.75n {vdd}
+ 217.65n {vdd} 217.75n 0 232.65n 0 232.75n {vdd} 237.65n {vdd} 237.75n 0 242.65n 0 242.75n {vdd}
+ 272.65n {vdd} 272.75n 0 287.65n 0 287.75n {vdd} 297.65n {vdd} 297.75n 0 302.65n 0 302.75n {vdd})
vd1 din1 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 137.65n 0 137.75n {vdd} 147.65n {vdd} 147.75n 0 197.65n 0 197.75n {vdd}
+ 207.65n {vdd} 207.75n 0 212.65n 0 212.75n {vdd} 217.65n {vdd} 217.75n 0 227.65n 0 227.75n {vdd}
+ 232.65n {vdd} 232.75n 0 242.65n 0 242.75n {vdd} 252.65n {vdd} 252.75n 0 262.65n 0 262.75n {vdd}
+ 272.65n {vdd} 272.75n 0 287.65n 0 287.75n {vdd} 292.65n {vdd} 292.75n 0 302.65n 0 302.75n {vdd})
vd0 din0 0 pwl(
+ 0 {vdd} 2.65n {vdd} 2.75n 0 7.65n 0 7.75n {vdd} 12.65n {vdd} 12.75n 0 17.65n 0 17.75n {vdd}
+ 22.65n {vdd} 22.75n 0 27.65n 0 27.75n {vdd} 32.65n {vdd} 32.75n 0 37.65n 0 37.75n {vdd}
+ 42.65n {vdd} 42.75n 0 47.65n 0 47.75n {vdd} 52.65n {vdd} 52.75n 0 57.65n 0 57.75n {vdd}
+ 62.65n {vdd} 62.75n 0 67.65n 0 67.75n {vdd} 72.65n {vdd} 72.75n 0 77.65n 0 77.75n {vdd}
+ 82.65n {vdd} 82.75n 0 87.65n 0 87.75n {vdd} 92.65n {vdd} 92.75n 0 97.65n 0 97.75n {vdd}
+ 102.65n {vdd} 102.75n 0 107.65n 0 107.75n {vdd} 117.65n {vdd} 117.75n 0 122.65n 0 122.75n {vdd}
+ 127.65n {vdd} 127.75n 0 132.65n 0 132.75n {vdd} 137.65n {vdd} 137.75n 0 142.65n 0 142.75n {vdd}
+ 147.65n {vdd} 147.75n 0 192.65n 0 192.75n {vdd} 197.65n {vdd} 197.75n 0 202.65n 0 202.75n {vdd}
+ 207.65n {vdd} 207.75n 0 217.65n 0 217.75n {vdd} 227.65n {vdd} 227.75n 0 242.65n 0 242.75n {vdd}
+ 247.65n {vdd} 247.75n 0 252.65n 0 252.75n {vdd} 257.65n {vdd} 257.75n 0 262.65n 0 262.75n {vdd}
+ 272.65n {vdd} 272.75n 0 287.65n 0 287.75n {vdd} 297.65n {vdd} 297.75n 0 302.65n 0 302.75n {vdd})

.control
save v(avdd) vsupply#branch v(outp) v(outn)
save v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3)
+ v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7)
+ v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11)
save v(xdut.xarray.x0) v(xdut.xarray.xu0_0.cs) v(xdut.xarray.x1) v(xdut.xarray.xu1_0.cs) v(xdut.xarray.x2) v(xdut.xarray.xu2_0.cs)
+ v(xdut.xarray.x3) v(xdut.xarray.xu3_0.cs) v(xdut.xarray.x4) v(xdut.xarray.xu4_0.cs) v(xdut.xarray.x5) v(xdut.xarray.xu5_0.cs)
+ v(xdut.xarray.x6) v(xdut.xarray.xu6_0.cs) v(xdut.xarray.x7) v(xdut.xarray.xu7_0.cs) v(xdut.xarray.x8) v(xdut.xarray.xu8_0.cs)
+ v(xdut.xarray.x9) v(xdut.xarray.xu9_0.cs) v(xdut.xarray.x10) v(xdut.xarray.xu10_0.cs) v(xdut.xarray.x11) v(xdut.xarray.xu11_0.cs)
save v(xdut.vload)
save v(xdut.q0) v(xdut.qb0) v(xdut.q1) v(xdut.qb1) v(xdut.q2) v(xdut.qb2) v(xdut.q3) v(xdut.qb3)
+ v(xdut.q4) v(xdut.qb4) v(xdut.q5) v(xdut.qb5) v(xdut.q6) v(xdut.qb6) v(xdut.q7) v(xdut.qb7)
save v(xdut.xdec.line0) v(xdut.xdec.lineb0) v(xdut.xdec.line1) v(xdut.xdec.lineb1) v(xdut.xdec.line2) v(xdut.xdec.lineb2)
+ v(xdut.xdec.line3) v(xdut.xdec.lineb3) v(xdut.xdec.line4) v(xdut.xdec.lineb4) v(xdut.xdec.line5) v(xdut.xdec.lineb5)
+ v(xdut.xdec.line6) v(xdut.xdec.lineb6) v(xdut.xdec.line7) v(xdut.xdec.lineb7) v(xdut.xdec.line8) v(xdut.xdec.lineb8)
+ v(xdut.xdec.line9) v(xdut.xdec.lineb9) v(xdut.xdec.line10) v(xdut.xdec.lineb10) v(xdut.xdec.line11) v(xdut.xdec.lineb11)
foreach k 0 1 2 3 4 5 6 7
  save @m.xdut.xreg.xmaster{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xreg.xmaster{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  save @m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]
  save @m.xdut.xdec.xbuffer{$k}.xloady.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xdec.xbuffer{$k}.xloadyb.msky130_fd_pr__pfet_01v8[vth]
end
save @m.xdut.xarray.xu0_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu1_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu2_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu3_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu4_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu5_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu6_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu7_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu8_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu9_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu10_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xu11_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 310n 0 50p

* per-segment cascode margin over the whole run
let margin = 10
let m0 = v(xdut.xarray.x0) - v(xdut.xarray.xu0_0.cs) - @m.xdut.xarray.xu0_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m1 = v(xdut.xarray.x1) - v(xdut.xarray.xu1_0.cs) - @m.xdut.xarray.xu1_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = v(xdut.xarray.x2) - v(xdut.xarray.xu2_0.cs) - @m.xdut.xarray.xu2_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = v(xdut.xarray.x3) - v(xdut.xarray.xu3_0.cs) - @m.xdut.xarray.xu3_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = v(xdut.xarray.x4) - v(xdut.xarray.xu4_0.cs) - @m.xdut.xarray.xu4_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m5 = v(xdut.xarray.x5) - v(xdut.xarray.xu5_0.cs) - @m.xdut.xarray.xu5_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m6 = v(xdut.xarray.x6) - v(xdut.xarray.xu6_0.cs) - @m.xdut.xarray.xu6_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m7 = v(xdut.xarray.x7) - v(xdut.xarray.xu7_0.cs) - @m.xdut.xarray.xu7_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m8 = v(xdut.xarray.x8) - v(xdut.xarray.xu8_0.cs) - @m.xdut.xarray.xu8_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m9 = v(xdut.xarray.x9) - v(xdut.xarray.xu9_0.cs) - @m.xdut.xarray.xu9_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m10 = v(xdut.xarray.x10) - v(xdut.xarray.xu10_0.cs) - @m.xdut.xarray.xu10_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let m11 = v(xdut.xarray.x11) - v(xdut.xarray.xu11_0.cs) - @m.xdut.xarray.xu11_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran mseg min m$k from=5n to=310n
  if mseg < margin
    let margin = mseg
  end
end

meas tran isupply avg i(vsupply) from=5n to=305n
let power = -isupply * v(avdd)[0] * 1e3
echo "power_mw = $&power"
echo "cascode_margin_v = $&margin"

* settled samples of every waveform at multiples of 5 ns, 0.2 ns before each rising edge
* linearize warns on every scalar, so the figures already printed are dropped first
unlet power isupply mseg margin
let idiff = (v(outn) - v(outp)) / 50
linearize
compose codes values 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0
+ 255 0 255 127 128 127 128 1 2 3 4 8 12 16 32 48 64 128 192 85
+ 170 51 204 102 153 17 34 68 136 255 254 253 252 191 63 192 0 240 15 165
+ 0 255
let count = length(codes)

* endpoints from the last 0 and 255, after 300 ns of activity
let zero = idiff[count - 1]
let full = idiff[count]
let lsb = (full - zero) / 255
let errors = 0
* endpoints that do not span the range count every code as missed
if lsb < 4e-6
  echo "code check: endpoints span only $&lsb A a code"
  let lsb = 1
  let zero = 1
end
let j = 0
while j < count
  let error = (idiff[j + 1] - zero) / lsb - codes[j]
  if abs(error) > 0.5
    let errors = errors + 1
    let code = codes[j]
    echo "miss: code $&code read $&error LSB off"
  end
  let j = j + 1
end
echo "code_errors = $&errors"

let full_scale = full * 1e3
echo "full_scale_ma = $&full_scale"

* code 255 at 5 ns against code 255 at 310 ns
let drift = abs(full - idiff[1]) / lsb
echo "gain_drift_lsb = $&drift"

* buffer swing at the switch gates
let buffer_swing_min = 10
let buffer_swing_max = 0
foreach net xdut.sel_p0 xdut.sel_n0 xdut.sel_p1 xdut.sel_n1 xdut.sel_p2 xdut.sel_n2 xdut.sel_p3 xdut.sel_n3 xdut.sel_p4 xdut.sel_n4 xdut.sel_p5 xdut.sel_n5 xdut.sel_p6 xdut.sel_n6 xdut.sel_p7 xdut.sel_n7 xdut.sel_p8 xdut.sel_n8 xdut.sel_p9 xdut.sel_n9 xdut.sel_p10 xdut.sel_n10 xdut.sel_p11 xdut.sel_n11
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  echo "swing_v = $&swing"
  if swing < buffer_swing_min
    let buffer_swing_min = swing
  end
  if swing > buffer_swing_max
    let buffer_swing_max = swing
  end
end

* master latch swing
let master_swing_min = 10
let master_swing_max = 0
foreach net xdut.q0 xdut.qb0 xdut.q1 xdut.qb1 xdut.q2 xdut.qb2 xdut.q3 xdut.qb3 xdut.q4 xdut.qb4 xdut.q5 xdut.qb5 xdut.q6 xdut.qb6 xdut.q7 xdut.qb7
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  if swing < master_swing_min
    let master_swing_min = swing
  end
  if swing > master_swing_max
    let master_swing_max = swing
  end
end

* clocked gate swing
let gate_swing_min = 10
let gate_swing_max = 0
foreach net xdut.xdec.line0 xdut.xdec.lineb0 xdut.xdec.line1 xdut.xdec.lineb1 xdut.xdec.line2 xdut.xdec.lineb2 xdut.xdec.line3 xdut.xdec.lineb3 xdut.xdec.line4 xdut.xdec.lineb4 xdut.xdec.line5 xdut.xdec.lineb5 xdut.xdec.line6 xdut.xdec.lineb6 xdut.xdec.line7 xdut.xdec.lineb7 xdut.xdec.line8 xdut.xdec.lineb8 xdut.xdec.line9 xdut.xdec.lineb9 xdut.xdec.line10 xdut.xdec.lineb10 xdut.xdec.line11 xdut.xdec.lineb11
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  if swing < gate_swing_min
    let gate_swing_min = swing
  end
  if swing > gate_swing_max
    let gate_swing_max = swing
  end
end

echo "master_swing_min_v = $&master_swing_min"
echo "master_swing_max_v = $&master_swing_max"
echo "gate_swing_min_v = $&gate_swing_min"
echo "gate_swing_max_v = $&gate_swing_max"
echo "buffer_swing_min_v = $&buffer_swing_min"
echo "buffer_swing_max_v = $&buffer_swing_max"
echo "stage_swing_v = $&master_swing_min"
echo "stage_swing_v = $&master_swing_max"
echo "stage_swing_v = $&gate_swing_min"
echo "stage_swing_v = $&gate_swing_max"
echo "stage_swing_v = $&buffer_swing_min"
echo "stage_swing_v = $&buffer_swing_max"

* Triode margin |Vgs| - |Vth| - |Vds| of each load at the settled samples. The least
* falls in the load's low state, where it carries the tail current.
let headroom = v(avdd) - v(xdut.vload)

* master latch loads
foreach k 0 1 2 3 4 5 6 7
  let master_q{$k} = headroom - abs(@m.xdut.xreg.xmaster{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.q{$k}))
  let master_qb{$k} = headroom - abs(@m.xdut.xreg.xmaster{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.qb{$k}))
end
let master_triode = 10
foreach k 0 1 2 3 4 5 6 7
  foreach load master_q{$k} master_qb{$k}
    let low = vecmin({$load}[1,count])
    if low < master_triode
      let master_triode = low
    end
  end
end

* clocked gate loads
foreach k 0 1 3 4 6 7 9 10
  let gate_q{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.line{$k}))
  let gate_qb{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.lineb{$k}))
end
* the gates of lines 2, 5, 8 and 11 are wired inverted, with lineb on their q side
foreach k 2 5 8 11
  let gate_q{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.lineb{$k}))
  let gate_qb{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.line{$k}))
end
let gate_triode = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  foreach load gate_q{$k} gate_qb{$k}
    let low = vecmin({$load}[1,count])
    if low < gate_triode
      let gate_triode = low
    end
  end
end

* buffer loads
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let buffer_y{$k} = headroom - abs(@m.xdut.xdec.xbuffer{$k}.xloady.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.sel_p{$k}))
  let buffer_yb{$k} = headroom - abs(@m.xdut.xdec.xbuffer{$k}.xloadyb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.sel_n{$k}))
end
let buffer_triode = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  foreach load buffer_y{$k} buffer_yb{$k}
    let low = vecmin({$load}[1,count])
    if low < buffer_triode
      let buffer_triode = low
    end
  end
end

echo "master_triode_margin_v = $&master_triode"
echo "gate_triode_margin_v = $&gate_triode"
echo "buffer_triode_margin_v = $&buffer_triode"
echo "stage_triode_margin_v = $&master_triode"
echo "stage_triode_margin_v = $&gate_triode"
echo "stage_triode_margin_v = $&buffer_triode"
.endc
.end
