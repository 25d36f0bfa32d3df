LAYER met2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ;
END met2

LAYER met3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.05 ;
END met3
