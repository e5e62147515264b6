(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "pad_ring")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "pad_ring")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in_a pad_in_a/pad (0.000000::0.000000))
    (INTERCONNECT in_b pad_in_b/pad (0.000000::0.000000))
    (INTERCONNECT in_en pad_in_en/pad (0.000000::0.000000))
    (INTERCONNECT in_dir pad_in_dir/pad (0.000000::0.000000))
    (INTERCONNECT io30 pad_io30/pad (0.000000::0.000000))
    (INTERCONNECT _5_/X pad_outx/c2p (0.000000::0.000000))
    (INTERCONNECT pad_in_a/p2c _5_/A (0.000000::0.000000))
    (INTERCONNECT pad_in_a/p2c pad_out16/c2p (0.000000::0.000000))
    (INTERCONNECT pad_in_a/p2c pad_tri4/c2p (0.000000::0.000000))
    (INTERCONNECT pad_in_b/p2c pad_io30/c2p (0.000000::0.000000))
    (INTERCONNECT pad_in_dir/p2c pad_io30/c2p_en (0.000000::0.000000))
    (INTERCONNECT pad_in_en/p2c pad_tri4/c2p_en (0.000000::0.000000))
    (INTERCONNECT pad_io30/p2c _5_/B (0.000000::0.000000))
    (INTERCONNECT pad_io30/p2c pad_out4/c2p (0.000000::0.000000))
    (INTERCONNECT pad_io30/pad io30 (0.000000::0.000000))
    (INTERCONNECT pad_out16/pad out16 (0.000000::0.000000))
    (INTERCONNECT pad_out4/pad out4 (0.000000::0.000000))
    (INTERCONNECT pad_outx/pad outx (0.000000::0.000000))
    (INTERCONNECT pad_tri4/pad tri4 (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _5_)
  (DELAY
   (ABSOLUTE
    (COND (B == 1'b1)
     (IOPATH A X (0.334797::0.335308) (0.251472::0.252215)))
    (IOPATH A X (0.334797::0.335308) (0.251472::0.252215))
    (COND (B == 1'b0)
     (IOPATH A X (0.342504::0.343015) (0.228131::0.228513)))
    (COND (A == 1'b1)
     (IOPATH B X (0.317816::0.318159) (0.233250::0.237956)))
    (IOPATH B X (0.317816::0.318159) (0.233250::0.237956))
    (COND (A == 1'b0)
     (IOPATH B X (0.322302::0.326087) (0.217427::0.217710)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadIn")
  (INSTANCE pad_in_a)
  (DELAY
   (ABSOLUTE
    (IOPATH pad p2c (0.059638::0.060781) (0.659848::0.661502))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadIn")
  (INSTANCE pad_in_b)
  (DELAY
   (ABSOLUTE
    (IOPATH pad p2c (0.025614::0.025614) (0.616918::0.616918))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadIn")
  (INSTANCE pad_in_dir)
  (DELAY
   (ABSOLUTE
    (IOPATH pad p2c (0.019995::0.019995) (0.610020::0.610020))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadIn")
  (INSTANCE pad_in_en)
  (DELAY
   (ABSOLUTE
    (IOPATH pad p2c (0.019995::0.019995) (0.610020::0.610020))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadInOut30mA")
  (INSTANCE pad_io30)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (2.051790::2.051790) (1.805064::1.805064))
    (IOPATH c2p_en pad (2.035996::2.035996) (1.478009::1.478009))
    (IOPATH pad p2c (0.034608::0.035694) (0.629946::0.631231))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadOut16mA")
  (INSTANCE pad_out16)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.890402::1.891378) (1.579094::1.579273))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadOut4mA")
  (INSTANCE pad_out4)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (3.074802::3.079557) (2.864277::2.864444))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadOut16mA")
  (INSTANCE pad_outx)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (2.045618::2.052821) (1.579721::1.594099))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadTriOut4mA")
  (INSTANCE pad_tri4)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (3.179278::3.179713) (3.023923::3.024323))
    (IOPATH c2p_en pad (3.150625::3.150625) (2.981589::2.981589))
   )
  )
 )
)
