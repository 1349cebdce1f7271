yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT_DIR)

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top column_logic {*}$::env(RTL)
hierarchy -check -top column_logic

synth -top column_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# constants come from tie cells, never from the supply nets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert -noinit -mapped
tee -o $out/column_logic.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out/column_logic.v
write_json $out/column_logic.json
