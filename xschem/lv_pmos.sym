v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=\{@w / @ng * (0.34u + (@ng - 1) / 2 * 0.38u)\} ad=\{@w / @ng * (0.34u + (@ng - 1) / 2 * 0.38u)\} ps=\{2 * (@w / @ng * ((@ng - 1) / 2 + 1) + 0.34u + (@ng - 1) / 2 * 0.38u)\} pd=\{2 * (@w / @ng * ((@ng - 1) / 2 + 1) + 0.34u + (@ng - 1) / 2 * 0.38u)\}"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=1"
template="name=M1
w=1u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 -20 0 -5 0 {}
A 4 -1.25 0 3.75 0 360 {}
L 4 7.5 0 20 0 {}
L 4 10 -17.5 15.5 -22.5 {}
L 4 10 -17.5 15.5 -12.5 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {@w/@l x@ng} 25 -26 0 0 0.2 0.2 {layer=13}
