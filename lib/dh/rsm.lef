# reskew-mill cells for IHP SG13G2, written by `reskew lib --views lef` from the layouts.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

SITE rsm_DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END rsm_DoubleSite
MACRO rsm_nor6_ls2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_nor6_ls2_x1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.43 0.755 1.745 ;
        RECT 0.465 5.815 0.755 6.13 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.43 1.265 1.745 ;
        RECT 0.975 5.815 1.265 6.13 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.43 1.775 1.745 ;
        RECT 1.485 5.815 1.775 6.13 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.43 2.285 1.745 ;
        RECT 1.995 5.815 2.285 6.13 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.505 1.43 2.795 1.745 ;
        RECT 2.505 5.815 2.795 6.13 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.43 3.305 1.745 ;
        RECT 3.015 5.815 3.305 6.13 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4794 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.4 0.46 0.83 ;
        RECT 1.27 0.4 1.48 0.83 ;
        RECT 2.29 0.4 2.5 0.83 ;
        RECT 3.31 0.4 3.52 0.83 ;
        RECT 3.31 2.545 3.52 3.38 ;
        RECT 3.765 0.54 3.975 3.38 ;
        RECT 3.31 4.18 3.52 5.015 ;
        RECT 3.765 4.18 3.975 7.02 ;
        RECT 0.25 6.73 0.46 7.16 ;
        RECT 1.27 6.73 1.48 7.16 ;
        RECT 2.29 6.73 2.5 7.16 ;
        RECT 3.31 6.73 3.52 7.16 ;
      LAYER Metal2 ;
        RECT 3.77 0.54 3.97 0.585 ;
        RECT 0.21 0.585 3.97 0.785 ;
        RECT 3.77 0.785 3.97 0.83 ;
        RECT 3.77 1.585 3.97 3.135 ;
        RECT 3.27 3.135 3.99 3.335 ;
        RECT 3.77 3.335 3.97 4.225 ;
        RECT 3.27 4.225 3.99 4.425 ;
        RECT 3.77 4.425 3.97 5.975 ;
        RECT 3.77 6.73 3.97 6.775 ;
        RECT 0.21 6.775 3.97 6.975 ;
        RECT 3.77 6.975 3.97 7.02 ;
      LAYER Via1 ;
        RECT 0.26 0.59 0.45 0.78 ;
        RECT 0.26 6.78 0.45 6.97 ;
        RECT 1.28 0.59 1.47 0.78 ;
        RECT 1.28 6.78 1.47 6.97 ;
        RECT 2.3 0.59 2.49 0.78 ;
        RECT 2.3 6.78 2.49 6.97 ;
        RECT 3.32 0.59 3.51 0.78 ;
        RECT 3.32 3.14 3.51 3.33 ;
        RECT 3.32 4.23 3.51 4.42 ;
        RECT 3.32 6.78 3.51 6.97 ;
        RECT 3.775 0.59 3.965 0.78 ;
        RECT 3.775 3.14 3.965 3.33 ;
        RECT 3.775 4.23 3.965 4.42 ;
        RECT 3.775 6.78 3.965 6.97 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.76 0.22 0.97 0.76 ;
        RECT 1.78 0.22 1.99 0.76 ;
        RECT 2.8 0.22 3.01 0.76 ;
        RECT 0.76 6.8 0.97 7.34 ;
        RECT 1.78 6.8 1.99 7.34 ;
        RECT 2.8 6.8 3.01 7.34 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.545 0.46 3.56 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.25 4 0.46 5.015 ;
    END
  END VDD
END rsm_nor6_ls2_x1

MACRO rsm_nor6_ls2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_nor6_ls2_x2 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.43 1.265 1.745 ;
        RECT 0.465 5.815 1.265 6.13 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.43 2.795 1.745 ;
        RECT 1.995 5.815 2.795 6.13 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.525 1.43 4.325 1.745 ;
        RECT 3.525 5.815 4.325 6.13 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.055 1.43 5.855 1.745 ;
        RECT 5.055 5.815 5.855 6.13 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.585 1.43 7.385 1.745 ;
        RECT 6.585 5.815 7.385 6.13 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.115 1.43 8.915 1.745 ;
        RECT 8.115 5.815 8.915 6.13 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5958 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.4 0.46 0.83 ;
        RECT 1.27 0.4 1.48 0.83 ;
        RECT 2.29 0.4 2.5 0.83 ;
        RECT 3.31 0.4 3.52 0.83 ;
        RECT 4.33 0.4 4.54 0.83 ;
        RECT 5.35 0.4 5.56 0.83 ;
        RECT 6.37 0.4 6.58 0.83 ;
        RECT 7.39 0.4 7.6 0.83 ;
        RECT 8.41 0.4 8.62 0.83 ;
        RECT 8.41 2.545 8.62 3.38 ;
        RECT 9.375 0.54 9.585 3.38 ;
        RECT 8.41 4.18 8.62 5.015 ;
        RECT 9.375 4.18 9.585 7.02 ;
        RECT 0.25 6.73 0.46 7.16 ;
        RECT 1.27 6.73 1.48 7.16 ;
        RECT 2.29 6.73 2.5 7.16 ;
        RECT 3.31 6.73 3.52 7.16 ;
        RECT 4.33 6.73 4.54 7.16 ;
        RECT 5.35 6.73 5.56 7.16 ;
        RECT 6.37 6.73 6.58 7.16 ;
        RECT 7.39 6.73 7.6 7.16 ;
        RECT 8.41 6.73 8.62 7.16 ;
      LAYER Metal2 ;
        RECT 9.38 0.54 9.58 0.585 ;
        RECT 0.21 0.585 9.58 0.785 ;
        RECT 9.38 0.785 9.58 0.83 ;
        RECT 9.38 1.585 9.58 3.135 ;
        RECT 8.37 3.135 9.58 3.335 ;
        RECT 9.38 3.335 9.58 4.225 ;
        RECT 8.37 4.225 9.58 4.425 ;
        RECT 9.38 4.425 9.58 5.975 ;
        RECT 9.38 6.73 9.58 6.775 ;
        RECT 0.21 6.775 9.58 6.975 ;
        RECT 9.38 6.975 9.58 7.02 ;
      LAYER Via1 ;
        RECT 0.26 0.59 0.45 0.78 ;
        RECT 0.26 6.78 0.45 6.97 ;
        RECT 1.28 0.59 1.47 0.78 ;
        RECT 1.28 6.78 1.47 6.97 ;
        RECT 2.3 0.59 2.49 0.78 ;
        RECT 2.3 6.78 2.49 6.97 ;
        RECT 3.32 0.59 3.51 0.78 ;
        RECT 3.32 6.78 3.51 6.97 ;
        RECT 4.34 0.59 4.53 0.78 ;
        RECT 4.34 6.78 4.53 6.97 ;
        RECT 5.36 0.59 5.55 0.78 ;
        RECT 5.36 6.78 5.55 6.97 ;
        RECT 6.38 0.59 6.57 0.78 ;
        RECT 6.38 6.78 6.57 6.97 ;
        RECT 7.4 0.59 7.59 0.78 ;
        RECT 7.4 6.78 7.59 6.97 ;
        RECT 8.42 0.59 8.61 0.78 ;
        RECT 8.42 3.14 8.61 3.33 ;
        RECT 8.42 4.23 8.61 4.42 ;
        RECT 8.42 6.78 8.61 6.97 ;
        RECT 9.385 0.59 9.575 0.78 ;
        RECT 9.385 3.14 9.575 3.33 ;
        RECT 9.385 4.23 9.575 4.42 ;
        RECT 9.385 6.78 9.575 6.97 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 0.76 0.22 0.97 0.76 ;
        RECT 1.78 0.22 1.99 0.76 ;
        RECT 2.8 0.22 3.01 0.76 ;
        RECT 3.82 0.22 4.03 0.76 ;
        RECT 4.84 0.22 5.05 0.76 ;
        RECT 5.86 0.22 6.07 0.76 ;
        RECT 6.88 0.22 7.09 0.76 ;
        RECT 7.9 0.22 8.11 0.76 ;
        RECT 8.92 0.22 9.13 0.76 ;
        RECT 0.76 6.8 0.97 7.34 ;
        RECT 1.78 6.8 1.99 7.34 ;
        RECT 2.8 6.8 3.01 7.34 ;
        RECT 3.82 6.8 4.03 7.34 ;
        RECT 4.84 6.8 5.05 7.34 ;
        RECT 5.86 6.8 6.07 7.34 ;
        RECT 6.88 6.8 7.09 7.34 ;
        RECT 7.9 6.8 8.11 7.34 ;
        RECT 8.92 6.8 9.13 7.34 ;
        RECT 0 7.34 10.08 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.545 0.46 3.56 ;
        RECT 1.27 2.545 1.48 3.56 ;
        RECT 0 3.56 10.08 4 ;
        RECT 0.25 4 0.46 5.015 ;
        RECT 1.27 4 1.48 5.015 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 2.29 2.545 2.5 3.145 ;
      RECT 3.31 2.545 3.52 3.145 ;
      RECT 4.33 2.545 4.54 3.145 ;
      RECT 5.35 2.545 5.56 3.145 ;
      RECT 6.37 2.545 6.58 3.145 ;
      RECT 6.88 2.27 7.09 3.145 ;
      RECT 7.39 2.545 7.6 3.145 ;
      RECT 7.9 2.27 8.11 3.145 ;
      RECT 8.92 2.27 9.13 3.145 ;
      RECT 0.76 2.545 0.97 3.38 ;
      RECT 1.78 2.545 1.99 3.38 ;
      RECT 2.8 2.545 3.01 3.38 ;
      RECT 3.82 2.545 4.03 3.38 ;
      RECT 4.84 2.545 5.05 3.38 ;
      RECT 5.86 2.545 6.07 3.38 ;
      RECT 0.76 4.18 0.97 5.015 ;
      RECT 1.78 4.18 1.99 5.015 ;
      RECT 2.29 4.415 2.5 5.015 ;
      RECT 2.8 4.18 3.01 5.015 ;
      RECT 3.31 4.415 3.52 5.015 ;
      RECT 3.82 4.18 4.03 5.015 ;
      RECT 4.33 4.415 4.54 5.015 ;
      RECT 4.84 4.18 5.05 5.015 ;
      RECT 5.35 4.415 5.56 5.015 ;
      RECT 5.86 4.18 6.07 5.015 ;
      RECT 6.37 4.415 6.58 5.015 ;
      RECT 7.39 4.415 7.6 5.015 ;
      RECT 6.88 4.415 7.09 5.29 ;
      RECT 7.9 4.415 8.11 5.29 ;
      RECT 8.92 4.415 9.13 5.29 ;
    LAYER Metal2 ;
      RECT 6.84 2.315 9.17 2.515 ;
      RECT 2.25 2.725 4.58 2.925 ;
      RECT 5.31 2.725 7.64 2.925 ;
      RECT 0.72 3.135 3.05 3.335 ;
      RECT 3.78 3.135 6.11 3.335 ;
      RECT 0.72 4.225 3.05 4.425 ;
      RECT 3.78 4.225 6.11 4.425 ;
      RECT 2.25 4.635 4.58 4.835 ;
      RECT 5.31 4.635 7.64 4.835 ;
      RECT 6.84 5.045 9.17 5.245 ;
    LAYER Via1 ;
      RECT 0.77 3.14 0.96 3.33 ;
      RECT 0.77 4.23 0.96 4.42 ;
      RECT 1.79 3.14 1.98 3.33 ;
      RECT 1.79 4.23 1.98 4.42 ;
      RECT 2.3 2.73 2.49 2.92 ;
      RECT 2.3 4.64 2.49 4.83 ;
      RECT 2.81 3.14 3 3.33 ;
      RECT 2.81 4.23 3 4.42 ;
      RECT 3.32 2.73 3.51 2.92 ;
      RECT 3.32 4.64 3.51 4.83 ;
      RECT 3.83 3.14 4.02 3.33 ;
      RECT 3.83 4.23 4.02 4.42 ;
      RECT 4.34 2.73 4.53 2.92 ;
      RECT 4.34 4.64 4.53 4.83 ;
      RECT 4.85 3.14 5.04 3.33 ;
      RECT 4.85 4.23 5.04 4.42 ;
      RECT 5.36 2.73 5.55 2.92 ;
      RECT 5.36 4.64 5.55 4.83 ;
      RECT 5.87 3.14 6.06 3.33 ;
      RECT 5.87 4.23 6.06 4.42 ;
      RECT 6.38 2.73 6.57 2.92 ;
      RECT 6.38 4.64 6.57 4.83 ;
      RECT 6.89 2.32 7.08 2.51 ;
      RECT 6.89 5.05 7.08 5.24 ;
      RECT 7.4 2.73 7.59 2.92 ;
      RECT 7.4 4.64 7.59 4.83 ;
      RECT 7.91 2.32 8.1 2.51 ;
      RECT 7.91 5.05 8.1 5.24 ;
      RECT 8.93 2.32 9.12 2.51 ;
      RECT 8.93 5.05 9.12 5.24 ;
  END
END rsm_nor6_ls2_x2

MACRO rsm_nor6_ls3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_nor6_ls3_x1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.58 0.755 1.895 ;
        RECT 0.465 5.665 0.755 5.98 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.58 1.265 1.895 ;
        RECT 0.975 5.665 1.265 5.98 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.58 1.775 1.895 ;
        RECT 1.485 5.665 1.775 5.98 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.58 2.285 1.895 ;
        RECT 1.995 5.665 2.285 5.98 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.505 1.58 2.795 1.895 ;
        RECT 2.505 5.665 2.795 5.98 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.58 3.305 1.895 ;
        RECT 3.015 5.665 3.305 5.98 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.4 0.46 0.83 ;
        RECT 1.27 0.4 1.48 0.83 ;
        RECT 2.29 0.4 2.5 0.83 ;
        RECT 3.31 0.4 3.52 0.83 ;
        RECT 3.31 2.865 3.52 3.38 ;
        RECT 3.765 0.54 3.975 3.38 ;
        RECT 3.31 4.18 3.52 4.695 ;
        RECT 3.765 4.18 3.975 7.02 ;
        RECT 0.25 6.73 0.46 7.16 ;
        RECT 1.27 6.73 1.48 7.16 ;
        RECT 2.29 6.73 2.5 7.16 ;
        RECT 3.31 6.73 3.52 7.16 ;
      LAYER Metal2 ;
        RECT 3.77 0.54 3.97 0.585 ;
        RECT 0.21 0.585 3.97 0.785 ;
        RECT 3.77 0.785 3.97 0.83 ;
        RECT 3.77 1.735 3.97 3.135 ;
        RECT 3.27 3.135 3.99 3.335 ;
        RECT 3.77 3.335 3.97 4.225 ;
        RECT 3.27 4.225 3.99 4.425 ;
        RECT 3.77 4.425 3.97 5.825 ;
        RECT 3.77 6.73 3.97 6.775 ;
        RECT 0.21 6.775 3.97 6.975 ;
        RECT 3.77 6.975 3.97 7.02 ;
      LAYER Via1 ;
        RECT 0.26 0.59 0.45 0.78 ;
        RECT 0.26 6.78 0.45 6.97 ;
        RECT 1.28 0.59 1.47 0.78 ;
        RECT 1.28 6.78 1.47 6.97 ;
        RECT 2.3 0.59 2.49 0.78 ;
        RECT 2.3 6.78 2.49 6.97 ;
        RECT 3.32 0.59 3.51 0.78 ;
        RECT 3.32 3.14 3.51 3.33 ;
        RECT 3.32 4.23 3.51 4.42 ;
        RECT 3.32 6.78 3.51 6.97 ;
        RECT 3.775 0.59 3.965 0.78 ;
        RECT 3.775 3.14 3.965 3.33 ;
        RECT 3.775 4.23 3.965 4.42 ;
        RECT 3.775 6.78 3.965 6.97 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.76 0.22 0.97 0.76 ;
        RECT 1.78 0.22 1.99 0.76 ;
        RECT 2.8 0.22 3.01 0.76 ;
        RECT 0.76 6.8 0.97 7.34 ;
        RECT 1.78 6.8 1.99 7.34 ;
        RECT 2.8 6.8 3.01 7.34 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.865 0.46 3.56 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.25 4 0.46 4.695 ;
    END
  END VDD
END rsm_nor6_ls3_x1

MACRO rsm_nor6_ls3_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_nor6_ls3_x2 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.33 0.755 1.645 ;
        RECT 0.465 5.915 0.755 6.23 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.33 1.265 1.645 ;
        RECT 0.975 5.915 1.265 6.23 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.33 1.775 1.645 ;
        RECT 1.485 5.915 1.775 6.23 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.33 2.285 1.645 ;
        RECT 1.995 5.915 2.285 6.23 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.505 1.33 2.795 1.645 ;
        RECT 2.505 5.915 2.795 6.23 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.33 3.305 1.645 ;
        RECT 3.015 5.915 3.305 6.23 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.9714 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.4 0.46 0.83 ;
        RECT 1.27 0.4 1.48 0.83 ;
        RECT 2.29 0.4 2.5 0.83 ;
        RECT 3.31 0.4 3.52 0.83 ;
        RECT 3.31 2.225 3.52 3.38 ;
        RECT 3.765 0.54 3.975 3.38 ;
        RECT 3.31 4.18 3.52 5.335 ;
        RECT 3.765 4.18 3.975 7.02 ;
        RECT 0.25 6.73 0.46 7.16 ;
        RECT 1.27 6.73 1.48 7.16 ;
        RECT 2.29 6.73 2.5 7.16 ;
        RECT 3.31 6.73 3.52 7.16 ;
      LAYER Metal2 ;
        RECT 3.77 0.54 3.97 0.585 ;
        RECT 0.21 0.585 3.97 0.785 ;
        RECT 3.77 0.785 3.97 0.83 ;
        RECT 3.77 1.485 3.97 3.135 ;
        RECT 3.27 3.135 3.99 3.335 ;
        RECT 3.77 3.335 3.97 4.225 ;
        RECT 3.27 4.225 3.99 4.425 ;
        RECT 3.77 4.425 3.97 6.075 ;
        RECT 3.77 6.73 3.97 6.775 ;
        RECT 0.21 6.775 3.97 6.975 ;
        RECT 3.77 6.975 3.97 7.02 ;
      LAYER Via1 ;
        RECT 0.26 0.59 0.45 0.78 ;
        RECT 0.26 6.78 0.45 6.97 ;
        RECT 1.28 0.59 1.47 0.78 ;
        RECT 1.28 6.78 1.47 6.97 ;
        RECT 2.3 0.59 2.49 0.78 ;
        RECT 2.3 6.78 2.49 6.97 ;
        RECT 3.32 0.59 3.51 0.78 ;
        RECT 3.32 3.14 3.51 3.33 ;
        RECT 3.32 4.23 3.51 4.42 ;
        RECT 3.32 6.78 3.51 6.97 ;
        RECT 3.775 0.59 3.965 0.78 ;
        RECT 3.775 3.14 3.965 3.33 ;
        RECT 3.775 4.23 3.965 4.42 ;
        RECT 3.775 6.78 3.965 6.97 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.76 0.22 0.97 0.81 ;
        RECT 1.78 0.22 1.99 0.81 ;
        RECT 2.8 0.22 3.01 0.81 ;
        RECT 0.76 6.75 0.97 7.34 ;
        RECT 1.78 6.75 1.99 7.34 ;
        RECT 2.8 6.75 3.01 7.34 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.225 0.46 3.56 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.25 4 0.46 5.335 ;
    END
  END VDD
END rsm_nor6_ls3_x2
END LIBRARY
