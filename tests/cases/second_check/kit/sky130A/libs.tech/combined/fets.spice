* Transistors of the second check's tests, two width bins each, junctions with no grading
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__nfet_01v8 d g s b ntest_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}

.model ntest_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-5 wmin = 4.2e-7 wmax = 5e-7
+ toxe = 4e-9 epsrox = 3.9 cgso = {2e-10/overlap_ratio} cgdo = 2e-10
+ cjs = {1e-3*junction_factor} cjsws = 1e-10 cjswgs = 2e-10
+ mjs = 0 mjsws = 0 mjswgs = 0 pbs = 0.8 pbsws = 0.8 pbswgs = 0.8
.model ntest_model.2 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-5 wmin = 5e-7 wmax = 1e-4
+ toxe = 4e-9 epsrox = 3.9 cgso = 3e-10 cgdo = 3e-10
+ cjs = 1e-3 cjsws = 1e-10 cjswgs = 2e-10
+ mjs = 0 mjsws = 0 mjswgs = 0 pbs = 0.8 pbsws = 0.8 pbswgs = 0.8
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__pfet_01v8_hvt d g s b ptest_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}

.model ptest_model.1 pmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-5 wmin = 4.2e-7 wmax = 5e-7
+ toxe = 4.2e-9 epsrox = 3.9 cgso = 1e-10 cgdo = 1e-10
+ cjs = 8e-4 cjsws = 1.2e-10 cjswgs = 2.5e-10
+ mjs = 0 mjsws = 0 mjswgs = 0 pbs = 0.7 pbsws = 0.7 pbswgs = 0.7
.model ptest_model.2 pmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-5 wmin = 5e-7 wmax = 1e-4
+ toxe = 4.2e-9 epsrox = 3.9 cgso = 1.5e-10 cgdo = 1.5e-10
+ cjs = 8e-4 cjsws = 1.2e-10 cjswgs = 2.5e-10
+ mjs = 0 mjsws = 0 mjswgs = 0 pbs = 0.7 pbsws = 0.7 pbswgs = 0.7
.ends sky130_fd_pr__pfet_01v8_hvt
