# Pad ring mapping
foreach library [split $::env(PAD_RING_PADS) " "] {
  yosys read_liberty -lib $library
}
yosys read_liberty -lib $::env(PAD_RING_CELLS)
yosys read_verilog [file join [file dirname [info script]] pad_ring.v]
yosys hierarchy -check -top pad_ring

# Keep the tri-state buffers for the pads
yosys proc
yosys flatten
yosys tribuf
yosys synth -top pad_ring -run coarse
yosys techmap
yosys opt -fast

# Map the ports to pad cells; out4 takes the weaker output pad
yosys iopadmap -bits -inpad sg13g2_IOPadIn p2c:pad -outpad sg13g2_IOPadOut16mA c2p:pad \
  -toutpad sg13g2_IOPadTriOut4mA c2p_en:c2p:pad -tinoutpad sg13g2_IOPadInOut30mA c2p_en:p2c:c2p:pad
yosys chtype -set sg13g2_IOPadOut4mA {c:$iopadmap$pad_ring.out4}

# Name each pad after its port
yosys cd pad_ring
foreach port {in_a in_b in_en in_dir out16 out4 outx} {
  yosys rename "\$iopadmap\$pad_ring.$port" pad_$port
}
foreach port {tri4 io30} {
  yosys rename "\$iopadmap\$pad_ring.$port\[0\]" pad_$port
}
yosys cd ..

# Map the core logic
yosys abc -liberty $::env(PAD_RING_CELLS)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys stat
yosys write_verilog -noattr $::env(PAD_RING_OUT)/pad_ring.v
yosys write_json $::env(PAD_RING_OUT)/pad_ring.json
