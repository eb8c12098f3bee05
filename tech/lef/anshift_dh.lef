# Written by anshift site --template dh from tech/sky130_rules.toml
VERSION 5.7 ;
SITE anshift_dh
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END anshift_dh
END LIBRARY
