# Yosys starts an ABC named in the scratchpad afresh for each call, with the script as
# an argument, so it never waits on the echo that stalls its default ABC. Both entries
# are set, although this flow runs abc only.
yosys scratchpad -set abc.exe $::env(DECODER_ABC_WRAPPER)
yosys scratchpad -set abc9.exe $::env(DECODER_ABC_WRAPPER)
source $::env(SCRIPTS_DIR)/synth.tcl
