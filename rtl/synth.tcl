yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/column_ctrl.sv --top column_ctrl --best-effort-hierarchy
hierarchy -check -top column_ctrl
synth -top column_ctrl

# MAP TO SG13G2
dfflibmap -liberty $liberty
abc -liberty $liberty

# The wordline gates are mapped on their own, then flattened into the top.
setattr -mod -unset keep_hierarchy
flatten
hierarchy -top column_ctrl
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# Ports that share a net with another port, or that pass an input straight through,
# get their own buffer, because a SPICE subcircuit can't tie two of its ports together.
insbuf -buf sg13g2_buf_1 A X

# CHECK AND WRITE
select -assert-none {t:$*}
check -assert
tee -o $out/column_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/column_ctrl.v
