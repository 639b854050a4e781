v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
spice_sym_def="* cml_latch comes from its own netlist, as ngspice refuses m on a subcircuit defined twice"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d_p dir=in}
L 4 -100 -60 -80 -60 {}
T {d_p} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d_n dir=in}
L 4 -100 -40 -80 -40 {}
T {d_n} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk_p dir=in}
L 4 -100 20 -80 20 {}
T {clk_p} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk_n dir=in}
L 4 -100 40 -80 40 {}
T {clk_n} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q_p dir=out}
L 4 80 -60 100 -60 {}
T {q_p} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q_n dir=out}
L 4 80 -40 100 -40 {}
T {q_n} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
L 4 -100 60 -80 60 {}
T {nbias} -75 54 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
L 4 0 -100 0 -80 {}
T {vcc} 5 -78 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
L 4 0 80 0 100 {}
T {gnd} 5 66 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {m=@m} 85 85 0 0 0.2 0.2 {}
