* well junction comparison
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/benches/pw2dn.spice
.temp 27
VK1 k1 0 dc -1.4 ac 1
XK1 k1 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7
VB1 b1 0 dc -1.4 ac 1
XB1 b1 0 pw2dn_junction area=221.35 perim=59.7
VK2 k2 0 dc -1.0 ac 1
XK2 k2 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7
VB2 b2 0 dc -1.0 ac 1
XB2 b2 0 pw2dn_junction area=221.35 perim=59.7
VK3 k3 0 dc -0.6 ac 1
XK3 k3 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7
VB3 b3 0 dc -0.6 ac 1
XB3 b3 0 pw2dn_junction area=221.35 perim=59.7
VK4 k4 0 dc 0.0 ac 1
XK4 k4 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7
VB4 b4 0 dc 0.0 ac 1
XB4 b4 0 pw2dn_junction area=221.35 perim=59.7
VK5 k5 0 dc 0.3 ac 1
XK5 k5 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7
VB5 b5 0 dc 0.3 ac 1
XB5 b5 0 pw2dn_junction area=221.35 perim=59.7
.control
op
print i(vk1) i(vb1)
print i(vk2) i(vb2)
print i(vk3) i(vb3)
print i(vk4) i(vb4)
print i(vk5) i(vb5)
ac lin 1 1e9 1e9
print imag(i(vk1))/(2*pi*1e9) imag(i(vb1))/(2*pi*1e9)
print imag(i(vk2))/(2*pi*1e9) imag(i(vb2))/(2*pi*1e9)
print imag(i(vk3))/(2*pi*1e9) imag(i(vb3))/(2*pi*1e9)
print imag(i(vk4))/(2*pi*1e9) imag(i(vb4))/(2*pi*1e9)
print imag(i(vk5))/(2*pi*1e9) imag(i(vb5))/(2*pi*1e9)
.endc
.end
