# Written by Magic's lef write, with Via1 obstructions added by esdualrail.layout, from esdualrail/layouts/dr_pcdrv.py; do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dr_pcdrv
  CLASS CORE ;
  FOREIGN dr_pcdrv ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DualRailSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145600 ;
    PORT
      LAYER GatPoly ;
        RECT 0.580 3.300 0.710 3.480 ;
        RECT 0.580 2.040 0.710 2.600 ;
        RECT 0.495 1.740 0.795 2.040 ;
        RECT 0.580 1.180 0.710 1.740 ;
        RECT 0.580 0.580 0.710 0.760 ;
      LAYER Metal1 ;
        RECT 0.575 2.020 0.865 2.205 ;
        RECT 0.565 1.760 0.865 2.020 ;
        RECT 0.575 1.575 0.865 1.760 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 0.800 2.265 3.180 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.310 2.725 0.470 3.560 ;
        RECT 1.500 2.240 1.660 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.220 0.470 1.040 ;
        RECT 1.500 0.220 1.660 1.400 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.770 3.300 1.900 3.480 ;
        RECT 1.090 1.955 1.390 2.040 ;
        RECT 1.770 1.955 1.900 2.120 ;
        RECT 1.090 1.825 1.900 1.955 ;
        RECT 1.090 1.740 1.390 1.825 ;
        RECT 1.770 1.440 1.900 1.825 ;
        RECT 1.770 0.580 1.900 0.760 ;
      LAYER Metal1 ;
        RECT 0.820 2.545 0.980 2.985 ;
        RECT 0.820 2.385 1.320 2.545 ;
        RECT 1.160 1.380 1.320 2.385 ;
        RECT 0.820 1.220 1.320 1.380 ;
        RECT 0.820 0.780 0.980 1.220 ;
  END
END dr_pcdrv
END LIBRARY

