# SAR engine synthesis

set rtl     $::env(ENGINE_RTL)
set liberty $::env(ENGINE_LIBERTY)
set out     $::env(ENGINE_OUT)

# Read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys hierarchy -check -top sar_engine

# Map to the standard cells
yosys synth -flatten -top sar_engine
yosys dfflibmap -liberty $liberty

# Share one clock inverter, because dfflibmap gives each falling-edge flop its own
yosys opt_merge
yosys opt_clean
yosys abc -liberty $liberty
yosys opt_clean -purge

# Replace constants with tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Report and write
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $out
