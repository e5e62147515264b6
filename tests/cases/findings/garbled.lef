VERSION 5.8 ;
MACRO cell_a2mA
  CLASS PAD OUTPUT ;
  SIZE 10.000 X 20.000 ;
END cell_a2mA
MACRO cell_a8mA
  CLASS PAD OUTPUT ;
  SIZE 10.000 X 20.000 ;
END cell_a8mA
MACRO cell_b4mA
  CLASS PAD OUTPUT ;
  SIZE 10.000 X 20.000 ;
END cell_b4mA
MACRO cell_supply
  CLASS PAD POWER ;
  SIZE 10.000 X 20.000 ;
END cell_supply
END LIBRARY
