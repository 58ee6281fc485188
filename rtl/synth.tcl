yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, the sg13g2_stdcell Liberty cannot be found"
}
set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set build [file join $root build logic]

# READ
read_liberty -lib $liberty
# read_slang flattens the design unless told to keep its hierarchy, and segment_hold must reach abc as a module of
# its own.
read_slang [file join $root rtl dac_logic.sv] --top dac_logic --keep-hierarchy
hierarchy -check -top dac_logic

# MAP
synth -top dac_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# JOIN
# The mapped segment_hold is flattened into the top, with an underscore in its net names where SPICE cannot take a dot.
setattr -mod -unset keep_hierarchy *
scratchpad -set flatten.separator _
flatten
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr -nohex -nodec [file join $build dac_logic.v]
