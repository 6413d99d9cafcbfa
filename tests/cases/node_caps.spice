* node_caps.spice   Hand-written extraction with known wiring capacitance
.subckt comparator inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd vss vcm

* trim units, top plate (middle node) first
X1 mp0a intp cap_cmim l=1.4u w=1.4u
X2 mp0a fp0 cap_cmim l=1.4u w=1.4u
X3 mp1a intp cap_cmim l=1.4u w=1.4u
X4 mp1a fp1 cap_cmim l=1.4u w=1.4u
X5 mp1b intp cap_cmim l=1.4u w=1.4u
X6 mp1b fp1 cap_cmim l=1.4u w=1.4u
X7 mp2a intp cap_cmim l=1.4u w=1.4u
X8 mp2a fp2 cap_cmim l=1.4u w=1.4u
X9 mp3a intp cap_cmim l=1.4u w=1.4u
X10 mp3a fp3 cap_cmim l=1.4u w=1.4u
X11 mp4a intp cap_cmim l=1.4u w=1.4u
X12 mp4a fp4 cap_cmim l=1.4u w=1.4u
X13 mha intp cap_cmim l=1.4u w=1.4u
X14 mha fh cap_cmim l=1.4u w=1.4u
X15 mn0a intn cap_cmim l=1.4u w=1.4u
X16 mn0a fn0 cap_cmim l=1.4u w=1.4u
X17 mn1a intn cap_cmim l=1.4u w=1.4u
X18 mn1a fn1 cap_cmim l=1.4u w=1.4u
X19 mn1b intn cap_cmim l=1.4u w=1.4u
X20 mn1b fn1 cap_cmim l=1.4u w=1.4u
X21 mn2a intn cap_cmim l=1.4u w=1.4u
X22 mn2a fn2 cap_cmim l=1.4u w=1.4u
X23 mn3a intn cap_cmim l=1.4u w=1.4u
X24 mn3a fn3 cap_cmim l=1.4u w=1.4u
X25 mn4a intn cap_cmim l=1.4u w=1.4u
X26 mn4a fn4 cap_cmim l=1.4u w=1.4u
X27 intp inp com com sg13_lv_pmos w=5u l=0.26u

* integrating nodes: 10.05 and 9.05 fF with 0.05 fF between them
C1 intp vss 10f
C2 intn vss 9e-15
C3 intp intn 0.05f

* middle nodes: the largest is second on the inp side, first on the inn side
C4 mp0a vss 0.5f
C5 mp1a vss 2f
C6 mp1b vss 1f
C7 mp2a vss 0.7f
C8 mp3a vss 0.7f
C9 mp4a vss 0.7f
C10 mha vss 0.7f
C11 mn1b vss 1.5f
C12 mn0a vss 0.4f
C13 mn1a vss 0.4f
C14 mn2a vss 0.4f
C15 mn3a vss 0.4f
C16 mn4a vss 0.4f

* far plates: fp1 and fn1 carry two units each
C17 fp0 vss 0.3f
C18 fn0 vss 0.25f
C19 fp1 vss 0.8f
C20 fn1 vss 0.8f
C21 fp2 vss 0.3f
C22 fn2 vss 0.3f
C23 fp3 vss 0.3f
C24 fn3 vss 0.3f
C25 fp4 vss 0.3f
C26 fn4 vss 0.3f
C27 fh vss 0.35f

* inputs: 2.5 and 3.0 fF with their coupling counted twice
C28 inp vss 2f
C29 inn vss 2.5f
C30 inp inn 0.25f

* other complementary nets: latpb and latnb differ most, 0.8 fF
C31 latp vss 3e-15
C32 latn vss 3.4f
C33 outp vss 1f
C34 outn vss 1.1f
C35 latpb vss 2f
C36 latnb vss 1.2f
C37 srp vss 0.5f
C38 srn vss 0.5f

* nets that set the decision time: com and tail share 1 fF
C50 com vss 2f
C51 com tail 1f
C52 tail vss 4f
C53 clkd vss 20f
C54 clkb vss 30f
C55 gp0 vss 40f
C56 gp1 vss 41f
C57 gp2 vss 42f
C58 gp3 vss 43f
C59 gp4 vss 44f
C60 gn0 vss 50f
C61 gn1 vss 51f
C62 gn2 vss 52f
C63 gn3 vss 53f
C64 gn4 vss 54f
C65 gh vss 39f
.ends comparator
