drc off
snap internal
cellname rename (UNNAMED) wires
box 0um 0um 20um 0.28um; paint metal2
box 0um 5um 10um 5.28um; paint metal2
box -3um -3um -2um -2um; paint psubdiff
box -2.7um -2.7um -2.53um -2.53um; paint psubdiffcont
box -2.9um -2.9um -2.1um -2.1um; paint locali
box 0um 0um 0.28um 0.28um; label P c metal2; port make 1
box 0um 5um 0.28um 5.28um; label Q c metal2; port make 2
box -2.9um -2.9um -2.1um -2.1um; label VSS c locali; port make 3
save wires
gds write build/gds/wires.gds
quit -noprompt
