* CI cost reference: 101-stage ring oscillator on the kit's tt models
* This deck never changes with the design. CI's cost is counted in its CPU seconds.

.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.temp 27
vdd vdd 0 1.8

xn0 n1 n0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp0 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 n2 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 n3 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn3 n4 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp3 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn4 n5 n4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp4 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn5 n6 n5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp5 n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn6 n7 n6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp6 n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn7 n8 n7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp7 n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn8 n9 n8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp8 n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn9 n10 n9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp9 n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn10 n11 n10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp10 n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn11 n12 n11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp11 n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn12 n13 n12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp12 n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn13 n14 n13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp13 n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn14 n15 n14 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp14 n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn15 n16 n15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp15 n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn16 n17 n16 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp16 n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn17 n18 n17 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp17 n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn18 n19 n18 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp18 n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn19 n20 n19 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp19 n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn20 n21 n20 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp20 n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn21 n22 n21 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp21 n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn22 n23 n22 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp22 n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn23 n24 n23 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp23 n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn24 n25 n24 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp24 n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn25 n26 n25 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp25 n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn26 n27 n26 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp26 n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn27 n28 n27 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp27 n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn28 n29 n28 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp28 n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn29 n30 n29 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp29 n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn30 n31 n30 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp30 n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn31 n32 n31 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp31 n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn32 n33 n32 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp32 n33 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn33 n34 n33 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp33 n34 n33 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn34 n35 n34 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp34 n35 n34 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn35 n36 n35 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp35 n36 n35 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn36 n37 n36 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp36 n37 n36 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn37 n38 n37 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp37 n38 n37 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn38 n39 n38 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp38 n39 n38 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn39 n40 n39 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp39 n40 n39 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn40 n41 n40 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp40 n41 n40 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn41 n42 n41 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp41 n42 n41 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn42 n43 n42 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp42 n43 n42 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn43 n44 n43 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp43 n44 n43 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn44 n45 n44 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp44 n45 n44 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn45 n46 n45 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp45 n46 n45 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn46 n47 n46 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp46 n47 n46 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn47 n48 n47 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp47 n48 n47 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn48 n49 n48 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp48 n49 n48 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn49 n50 n49 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp49 n50 n49 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn50 n51 n50 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp50 n51 n50 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn51 n52 n51 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp51 n52 n51 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn52 n53 n52 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp52 n53 n52 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn53 n54 n53 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp53 n54 n53 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn54 n55 n54 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp54 n55 n54 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn55 n56 n55 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp55 n56 n55 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn56 n57 n56 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp56 n57 n56 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn57 n58 n57 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp57 n58 n57 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn58 n59 n58 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp58 n59 n58 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn59 n60 n59 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp59 n60 n59 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn60 n61 n60 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp60 n61 n60 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn61 n62 n61 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp61 n62 n61 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn62 n63 n62 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp62 n63 n62 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn63 n64 n63 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp63 n64 n63 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn64 n65 n64 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp64 n65 n64 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn65 n66 n65 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp65 n66 n65 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn66 n67 n66 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp66 n67 n66 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn67 n68 n67 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp67 n68 n67 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn68 n69 n68 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp68 n69 n68 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn69 n70 n69 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp69 n70 n69 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn70 n71 n70 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp70 n71 n70 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn71 n72 n71 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp71 n72 n71 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn72 n73 n72 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp72 n73 n72 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn73 n74 n73 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp73 n74 n73 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn74 n75 n74 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp74 n75 n74 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn75 n76 n75 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp75 n76 n75 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn76 n77 n76 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp76 n77 n76 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn77 n78 n77 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp77 n78 n77 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn78 n79 n78 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp78 n79 n78 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn79 n80 n79 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp79 n80 n79 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn80 n81 n80 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp80 n81 n80 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn81 n82 n81 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp81 n82 n81 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn82 n83 n82 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp82 n83 n82 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn83 n84 n83 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp83 n84 n83 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn84 n85 n84 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp84 n85 n84 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn85 n86 n85 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp85 n86 n85 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn86 n87 n86 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp86 n87 n86 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn87 n88 n87 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp87 n88 n87 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn88 n89 n88 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp88 n89 n88 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn89 n90 n89 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp89 n90 n89 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn90 n91 n90 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp90 n91 n90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn91 n92 n91 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp91 n92 n91 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn92 n93 n92 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp92 n93 n92 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn93 n94 n93 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp93 n94 n93 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn94 n95 n94 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp94 n95 n94 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn95 n96 n95 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp95 n96 n95 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn96 n97 n96 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp96 n97 n96 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn97 n98 n97 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp97 n98 n97 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn98 n99 n98 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp98 n99 n98 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn99 n100 n99 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp99 n100 n99 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn100 n0 n100 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp100 n0 n100 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* start the ring away from its metastable point
.ic v(n0)=0

.tran 20p 400n 0 20p
.meas tran period trig v(n0) val=0.9 rise=10 targ v(n0) val=0.9 rise=11

.control
set num_threads=1
save v(n0)
run
quit
.endc

.end
