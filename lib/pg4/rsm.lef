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
MACRO rsm_pg4_hs2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_hs2_x1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3913 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.62 1.06 1.935 ;
        RECT 0.77 5.625 1.06 5.94 ;
    END
  END P0N
  PIN P1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8086 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.28 1.62 1.57 1.935 ;
        RECT 6.38 1.62 6.67 1.935 ;
        RECT 1.28 5.625 1.57 5.94 ;
        RECT 6.38 5.625 6.67 5.94 ;
      LAYER Metal2 ;
        RECT 1.28 1.675 1.57 2.085 ;
        RECT 6.38 1.675 6.67 2.085 ;
        RECT 1.28 2.085 6.67 2.285 ;
      LAYER Via1 ;
        RECT 1.33 1.68 1.52 1.87 ;
        RECT 6.43 1.68 6.62 1.87 ;
    END
  END P1N
  PIN P2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7826 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.62 2.08 1.935 ;
        RECT 4.85 1.62 5.14 1.935 ;
        RECT 1.79 5.625 2.08 5.94 ;
        RECT 4.85 5.625 5.14 5.94 ;
      LAYER Metal2 ;
        RECT 1.79 5.685 2.08 6.095 ;
        RECT 4.85 5.685 5.14 6.095 ;
        RECT 1.79 6.095 5.14 6.295 ;
      LAYER Via1 ;
        RECT 1.84 5.69 2.03 5.88 ;
        RECT 4.9 5.69 5.09 5.88 ;
    END
  END P2N
  PIN P3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7826 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.62 2.59 1.935 ;
        RECT 4.34 1.62 4.63 1.935 ;
        RECT 2.3 5.625 2.59 5.94 ;
        RECT 4.34 5.625 4.63 5.94 ;
      LAYER Metal2 ;
        RECT 2.3 5.275 4.63 5.475 ;
        RECT 2.3 5.475 2.59 5.885 ;
        RECT 4.34 5.475 4.63 5.885 ;
      LAYER Via1 ;
        RECT 2.35 5.69 2.54 5.88 ;
        RECT 4.39 5.69 4.58 5.88 ;
    END
  END P3N
  PIN G3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1833 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 1.62 3.1 1.935 ;
        RECT 2.81 5.625 3.1 5.94 ;
    END
  END G3N
  PIN G2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.62 3.61 1.935 ;
        RECT 3.32 5.625 3.61 5.94 ;
    END
  END G2N
  PIN G1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2613 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.36 1.62 5.65 1.935 ;
        RECT 5.36 5.625 5.65 5.94 ;
    END
  END G1N
  PIN G0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.62 6.16 1.935 ;
        RECT 5.87 5.625 6.16 5.94 ;
    END
  END G0N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 0.4 1.275 0.83 ;
        RECT 2.085 0.4 2.295 0.83 ;
        RECT 0.1 0.54 0.31 3.38 ;
        RECT 0.555 2.225 0.765 3.38 ;
        RECT 0.555 4.18 0.765 5.335 ;
        RECT 0.1 4.18 0.31 7.02 ;
        RECT 1.065 6.73 1.275 7.16 ;
        RECT 2.085 6.73 2.295 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.54 0.305 0.585 ;
        RECT 0.105 0.585 2.335 0.785 ;
        RECT 0.105 0.785 0.305 0.83 ;
        RECT 0.105 1.775 0.305 3.135 ;
        RECT 0.105 3.135 0.825 3.335 ;
        RECT 0.105 3.335 0.305 4.225 ;
        RECT 0.105 4.225 0.825 4.425 ;
        RECT 0.105 4.425 0.305 5.785 ;
        RECT 0.105 6.73 0.305 6.775 ;
        RECT 0.105 6.775 2.335 6.975 ;
        RECT 0.105 6.975 0.305 7.02 ;
      LAYER Via1 ;
        RECT 0.11 0.59 0.3 0.78 ;
        RECT 0.11 3.14 0.3 3.33 ;
        RECT 0.11 4.23 0.3 4.42 ;
        RECT 0.11 6.78 0.3 6.97 ;
        RECT 0.565 3.14 0.755 3.33 ;
        RECT 0.565 4.23 0.755 4.42 ;
        RECT 1.075 0.59 1.265 0.78 ;
        RECT 1.075 6.78 1.265 6.97 ;
        RECT 2.095 0.59 2.285 0.78 ;
        RECT 2.095 6.78 2.285 6.97 ;
    END
  END P
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5456 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.635 0.4 4.845 0.83 ;
        RECT 6.165 0.4 6.375 0.83 ;
        RECT 7.13 0.54 7.34 3.24 ;
        RECT 5.655 2.865 5.865 3.295 ;
        RECT 3.105 2.95 3.315 3.38 ;
        RECT 3.105 4.18 3.315 4.61 ;
        RECT 5.655 4.265 5.865 4.695 ;
        RECT 7.13 4.32 7.34 7.02 ;
        RECT 4.635 6.73 4.845 7.16 ;
        RECT 6.165 6.73 6.375 7.16 ;
      LAYER Metal2 ;
        RECT 7.135 0.54 7.335 0.585 ;
        RECT 4.595 0.585 7.335 0.785 ;
        RECT 7.135 0.785 7.335 0.83 ;
        RECT 7.135 1.775 7.335 2.995 ;
        RECT 3.065 2.995 7.335 3.195 ;
        RECT 7.135 3.195 7.335 4.365 ;
        RECT 3.065 4.365 7.335 4.565 ;
        RECT 7.135 4.565 7.335 5.785 ;
        RECT 7.135 6.73 7.335 6.775 ;
        RECT 4.595 6.775 7.335 6.975 ;
        RECT 7.135 6.975 7.335 7.02 ;
      LAYER Via1 ;
        RECT 3.115 3 3.305 3.19 ;
        RECT 3.115 4.37 3.305 4.56 ;
        RECT 4.645 0.59 4.835 0.78 ;
        RECT 4.645 6.78 4.835 6.97 ;
        RECT 5.665 3 5.855 3.19 ;
        RECT 5.665 4.37 5.855 4.56 ;
        RECT 6.175 0.59 6.365 0.78 ;
        RECT 6.175 6.78 6.365 6.97 ;
        RECT 7.14 0.59 7.33 0.78 ;
        RECT 7.14 3 7.33 3.19 ;
        RECT 7.14 4.37 7.33 4.56 ;
        RECT 7.14 6.78 7.33 6.97 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.555 0.22 0.765 0.76 ;
        RECT 1.575 0.22 1.785 0.76 ;
        RECT 2.595 0.22 2.805 0.76 ;
        RECT 0.555 6.8 0.765 7.34 ;
        RECT 1.575 6.8 1.785 7.34 ;
        RECT 2.595 6.8 2.805 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 3.015 2.805 3.56 ;
        RECT 4.125 2.225 4.335 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 2.595 4 2.805 4.545 ;
        RECT 4.125 4 4.335 5.335 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.105 0.4 3.315 0.83 ;
      RECT 4.125 0.4 4.335 0.83 ;
      RECT 3.615 0.55 3.825 1.24 ;
      RECT 5.145 0.5 5.355 1.24 ;
      RECT 5.655 0.55 5.865 1.24 ;
      RECT 6.675 0.55 6.885 1.24 ;
      RECT 5.145 2.54 5.355 3.125 ;
      RECT 4.635 2.225 4.845 3.165 ;
      RECT 6.675 2.225 6.885 3.165 ;
      RECT 3.615 2.54 3.825 3.225 ;
      RECT 3.615 4.335 3.825 5.02 ;
      RECT 5.145 4.435 5.355 5.02 ;
      RECT 4.635 4.395 4.845 5.335 ;
      RECT 6.675 4.395 6.885 5.335 ;
      RECT 5.655 6.12 6.885 6.28 ;
      RECT 5.655 6.28 5.865 7.01 ;
      RECT 6.675 6.28 6.885 7.01 ;
      RECT 3.615 6.12 5.355 6.28 ;
      RECT 3.615 6.28 3.825 7.01 ;
      RECT 5.145 6.28 5.355 7.06 ;
      RECT 3.105 6.73 3.315 7.16 ;
      RECT 4.125 6.73 4.335 7.16 ;
    LAYER Metal2 ;
      RECT 3.065 0.585 4.375 0.785 ;
      RECT 3.575 0.995 5.395 1.195 ;
      RECT 5.615 0.995 6.925 1.195 ;
      RECT 3.575 2.585 4.885 2.785 ;
      RECT 5.105 2.585 6.925 2.785 ;
      RECT 3.575 4.775 4.885 4.975 ;
      RECT 5.105 4.775 6.925 4.975 ;
      RECT 3.065 6.775 4.375 6.975 ;
    LAYER Via1 ;
      RECT 3.115 0.59 3.305 0.78 ;
      RECT 3.115 6.78 3.305 6.97 ;
      RECT 3.625 1 3.815 1.19 ;
      RECT 3.625 2.59 3.815 2.78 ;
      RECT 3.625 4.78 3.815 4.97 ;
      RECT 4.135 0.59 4.325 0.78 ;
      RECT 4.135 6.78 4.325 6.97 ;
      RECT 4.645 2.59 4.835 2.78 ;
      RECT 4.645 4.78 4.835 4.97 ;
      RECT 5.155 1 5.345 1.19 ;
      RECT 5.155 2.59 5.345 2.78 ;
      RECT 5.155 4.78 5.345 4.97 ;
      RECT 5.665 1 5.855 1.19 ;
      RECT 6.685 1 6.875 1.19 ;
      RECT 6.685 2.59 6.875 2.78 ;
      RECT 6.685 4.78 6.875 4.97 ;
  END
END rsm_pg4_hs2_x1

MACRO rsm_pg4_hs3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_hs3_x1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3913 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.62 1.06 1.935 ;
        RECT 0.77 5.625 1.06 5.94 ;
    END
  END P0N
  PIN P1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7826 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.28 1.62 1.57 1.935 ;
        RECT 6.38 1.62 6.67 1.935 ;
        RECT 1.28 5.625 1.57 5.94 ;
        RECT 6.38 5.625 6.67 5.94 ;
      LAYER Metal2 ;
        RECT 1.28 1.675 1.57 2.085 ;
        RECT 6.38 1.675 6.67 2.085 ;
        RECT 1.28 2.085 6.67 2.285 ;
      LAYER Via1 ;
        RECT 1.33 1.68 1.52 1.87 ;
        RECT 6.43 1.68 6.62 1.87 ;
    END
  END P1N
  PIN P2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7826 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.62 2.08 1.935 ;
        RECT 4.85 1.62 5.14 1.935 ;
        RECT 1.79 5.625 2.08 5.94 ;
        RECT 4.85 5.625 5.14 5.94 ;
      LAYER Metal2 ;
        RECT 1.79 5.685 2.08 6.095 ;
        RECT 4.85 5.685 5.14 6.095 ;
        RECT 1.79 6.095 5.14 6.295 ;
      LAYER Via1 ;
        RECT 1.84 5.69 2.03 5.88 ;
        RECT 4.9 5.69 5.09 5.88 ;
    END
  END P2N
  PIN P3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7826 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.62 2.59 1.935 ;
        RECT 4.34 1.62 4.63 1.935 ;
        RECT 2.3 5.625 2.59 5.94 ;
        RECT 4.34 5.625 4.63 5.94 ;
      LAYER Metal2 ;
        RECT 2.3 5.275 4.63 5.475 ;
        RECT 2.3 5.475 2.59 5.885 ;
        RECT 4.34 5.475 4.63 5.885 ;
      LAYER Via1 ;
        RECT 2.35 5.69 2.54 5.88 ;
        RECT 4.39 5.69 4.58 5.88 ;
    END
  END P3N
  PIN G3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1573 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 1.62 3.1 1.935 ;
        RECT 2.81 5.625 3.1 5.94 ;
    END
  END G3N
  PIN G2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1833 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.62 3.61 1.935 ;
        RECT 3.32 5.625 3.61 5.94 ;
    END
  END G2N
  PIN G1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.36 1.62 5.65 1.935 ;
        RECT 5.36 5.625 5.65 5.94 ;
    END
  END G1N
  PIN G0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3913 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.62 6.16 1.935 ;
        RECT 5.87 5.625 6.16 5.94 ;
    END
  END G0N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 0.4 1.275 0.83 ;
        RECT 2.085 0.4 2.295 0.83 ;
        RECT 0.1 0.54 0.31 3.38 ;
        RECT 0.555 2.225 0.765 3.38 ;
        RECT 0.555 4.18 0.765 5.335 ;
        RECT 0.1 4.18 0.31 7.02 ;
        RECT 1.065 6.73 1.275 7.16 ;
        RECT 2.085 6.73 2.295 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.54 0.305 0.585 ;
        RECT 0.105 0.585 2.335 0.785 ;
        RECT 0.105 0.785 0.305 0.83 ;
        RECT 0.105 1.775 0.305 3.135 ;
        RECT 0.105 3.135 0.825 3.335 ;
        RECT 0.105 3.335 0.305 4.225 ;
        RECT 0.105 4.225 0.825 4.425 ;
        RECT 0.105 4.425 0.305 5.785 ;
        RECT 0.105 6.73 0.305 6.775 ;
        RECT 0.105 6.775 2.335 6.975 ;
        RECT 0.105 6.975 0.305 7.02 ;
      LAYER Via1 ;
        RECT 0.11 0.59 0.3 0.78 ;
        RECT 0.11 3.14 0.3 3.33 ;
        RECT 0.11 4.23 0.3 4.42 ;
        RECT 0.11 6.78 0.3 6.97 ;
        RECT 0.565 3.14 0.755 3.33 ;
        RECT 0.565 4.23 0.755 4.42 ;
        RECT 1.075 0.59 1.265 0.78 ;
        RECT 1.075 6.78 1.265 6.97 ;
        RECT 2.095 0.59 2.285 0.78 ;
        RECT 2.095 6.78 2.285 6.97 ;
    END
  END P
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4696 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.635 0.4 4.845 0.83 ;
        RECT 6.165 0.4 6.375 0.83 ;
        RECT 7.13 0.54 7.34 3.24 ;
        RECT 5.655 2.865 5.865 3.295 ;
        RECT 3.105 2.95 3.315 3.38 ;
        RECT 3.105 4.18 3.315 4.61 ;
        RECT 5.655 4.265 5.865 4.695 ;
        RECT 7.13 4.32 7.34 7.02 ;
        RECT 4.635 6.73 4.845 7.16 ;
        RECT 6.165 6.73 6.375 7.16 ;
      LAYER Metal2 ;
        RECT 7.135 0.54 7.335 0.585 ;
        RECT 4.595 0.585 7.335 0.785 ;
        RECT 7.135 0.785 7.335 0.83 ;
        RECT 7.135 1.775 7.335 2.995 ;
        RECT 3.065 2.995 7.335 3.195 ;
        RECT 7.135 3.195 7.335 4.365 ;
        RECT 3.065 4.365 7.335 4.565 ;
        RECT 7.135 4.565 7.335 5.785 ;
        RECT 7.135 6.73 7.335 6.775 ;
        RECT 4.595 6.775 7.335 6.975 ;
        RECT 7.135 6.975 7.335 7.02 ;
      LAYER Via1 ;
        RECT 3.115 3 3.305 3.19 ;
        RECT 3.115 4.37 3.305 4.56 ;
        RECT 4.645 0.59 4.835 0.78 ;
        RECT 4.645 6.78 4.835 6.97 ;
        RECT 5.665 3 5.855 3.19 ;
        RECT 5.665 4.37 5.855 4.56 ;
        RECT 6.175 0.59 6.365 0.78 ;
        RECT 6.175 6.78 6.365 6.97 ;
        RECT 7.14 0.59 7.33 0.78 ;
        RECT 7.14 3 7.33 3.19 ;
        RECT 7.14 4.37 7.33 4.56 ;
        RECT 7.14 6.78 7.33 6.97 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.555 0.22 0.765 0.76 ;
        RECT 1.575 0.22 1.785 0.76 ;
        RECT 2.595 0.22 2.805 0.76 ;
        RECT 0.555 6.8 0.765 7.34 ;
        RECT 1.575 6.8 1.785 7.34 ;
        RECT 2.595 6.8 2.805 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 3.015 2.805 3.56 ;
        RECT 4.125 2.225 4.335 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 2.595 4 2.805 4.545 ;
        RECT 4.125 4 4.335 5.335 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.105 0.4 3.315 0.83 ;
      RECT 4.125 0.4 4.335 0.83 ;
      RECT 3.615 0.5 3.825 1.24 ;
      RECT 5.145 0.5 5.355 1.24 ;
      RECT 5.655 0.5 5.865 1.24 ;
      RECT 6.675 0.5 6.885 1.24 ;
      RECT 5.145 2.54 5.355 3.125 ;
      RECT 4.635 2.225 4.845 3.165 ;
      RECT 6.675 2.225 6.885 3.165 ;
      RECT 3.615 2.54 3.825 3.225 ;
      RECT 3.615 4.335 3.825 5.02 ;
      RECT 5.145 4.435 5.355 5.02 ;
      RECT 4.635 4.395 4.845 5.335 ;
      RECT 6.675 4.395 6.885 5.335 ;
      RECT 3.615 6.12 5.355 6.28 ;
      RECT 3.615 6.28 3.825 7.06 ;
      RECT 5.145 6.28 5.355 7.06 ;
      RECT 5.655 6.12 6.885 6.28 ;
      RECT 5.655 6.28 5.865 7.06 ;
      RECT 6.675 6.28 6.885 7.06 ;
      RECT 3.105 6.73 3.315 7.16 ;
      RECT 4.125 6.73 4.335 7.16 ;
    LAYER Metal2 ;
      RECT 3.065 0.585 4.375 0.785 ;
      RECT 3.575 0.995 5.395 1.195 ;
      RECT 5.615 0.995 6.925 1.195 ;
      RECT 3.575 2.585 4.885 2.785 ;
      RECT 5.105 2.585 6.925 2.785 ;
      RECT 3.575 4.775 4.885 4.975 ;
      RECT 5.105 4.775 6.925 4.975 ;
      RECT 3.065 6.775 4.375 6.975 ;
    LAYER Via1 ;
      RECT 3.115 0.59 3.305 0.78 ;
      RECT 3.115 6.78 3.305 6.97 ;
      RECT 3.625 1 3.815 1.19 ;
      RECT 3.625 2.59 3.815 2.78 ;
      RECT 3.625 4.78 3.815 4.97 ;
      RECT 4.135 0.59 4.325 0.78 ;
      RECT 4.135 6.78 4.325 6.97 ;
      RECT 4.645 2.59 4.835 2.78 ;
      RECT 4.645 4.78 4.835 4.97 ;
      RECT 5.155 1 5.345 1.19 ;
      RECT 5.155 2.59 5.345 2.78 ;
      RECT 5.155 4.78 5.345 4.97 ;
      RECT 5.665 1 5.855 1.19 ;
      RECT 6.685 1 6.875 1.19 ;
      RECT 6.685 2.59 6.875 2.78 ;
      RECT 6.685 4.78 6.875 4.97 ;
  END
END rsm_pg4_hs3_x1

MACRO rsm_pg4_ls2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_ls2_x1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.83 1.06 2.145 ;
        RECT 0.77 5.415 1.06 5.73 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6513 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.28 1.83 1.57 2.145 ;
        RECT 6.38 1.83 6.67 2.145 ;
        RECT 1.28 5.415 1.57 5.73 ;
        RECT 6.38 5.415 6.67 5.73 ;
      LAYER Metal2 ;
        RECT 1.28 1.885 1.57 2.295 ;
        RECT 6.38 1.885 6.67 2.295 ;
        RECT 1.28 2.295 6.67 2.495 ;
      LAYER Via1 ;
        RECT 1.33 1.89 1.52 2.08 ;
        RECT 6.43 1.89 6.62 2.08 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5733 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.83 2.08 2.145 ;
        RECT 4.85 1.83 5.14 2.145 ;
        RECT 1.79 5.415 2.08 5.73 ;
        RECT 4.85 5.415 5.14 5.73 ;
      LAYER Metal2 ;
        RECT 1.79 5.475 2.08 5.885 ;
        RECT 4.85 5.475 5.14 5.885 ;
        RECT 1.79 5.885 5.14 6.085 ;
      LAYER Via1 ;
        RECT 1.84 5.48 2.03 5.67 ;
        RECT 4.9 5.48 5.09 5.67 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5720 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.83 2.59 2.145 ;
        RECT 4.34 1.83 4.63 2.145 ;
        RECT 2.3 5.415 2.59 5.73 ;
        RECT 4.34 5.415 4.63 5.73 ;
      LAYER Metal2 ;
        RECT 2.3 5.065 4.63 5.265 ;
        RECT 2.3 5.265 2.59 5.675 ;
        RECT 4.34 5.265 4.63 5.675 ;
      LAYER Via1 ;
        RECT 2.35 5.48 2.54 5.67 ;
        RECT 4.39 5.48 4.58 5.67 ;
    END
  END P3
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 1.83 3.1 2.145 ;
        RECT 2.81 5.415 3.1 5.73 ;
    END
  END G3
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2353 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.83 3.61 2.145 ;
        RECT 3.32 5.415 3.61 5.73 ;
    END
  END G2
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2613 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.36 1.83 5.65 2.145 ;
        RECT 5.36 5.415 5.65 5.73 ;
    END
  END G1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3653 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.83 6.16 2.145 ;
        RECT 5.87 5.415 6.16 5.73 ;
    END
  END G0
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 0.4 0.765 1.18 ;
        RECT 0.1 0.4 0.31 3.24 ;
        RECT 1.065 2.95 1.275 3.38 ;
        RECT 2.085 2.95 2.295 3.38 ;
        RECT 1.065 4.18 1.275 4.61 ;
        RECT 2.085 4.18 2.295 4.61 ;
        RECT 0.1 4.32 0.31 7.16 ;
        RECT 0.555 6.38 0.765 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.4 0.305 0.445 ;
        RECT 0.105 0.445 0.825 0.645 ;
        RECT 0.105 0.645 0.305 0.69 ;
        RECT 0.105 1.985 0.305 2.995 ;
        RECT 0.105 2.995 2.335 3.195 ;
        RECT 0.105 3.195 0.305 4.365 ;
        RECT 0.105 4.365 2.335 4.565 ;
        RECT 0.105 4.565 0.305 5.575 ;
        RECT 0.105 6.87 0.305 6.915 ;
        RECT 0.105 6.915 0.825 7.115 ;
        RECT 0.105 7.115 0.305 7.16 ;
      LAYER Via1 ;
        RECT 0.11 0.45 0.3 0.64 ;
        RECT 0.11 3 0.3 3.19 ;
        RECT 0.11 4.37 0.3 4.56 ;
        RECT 0.11 6.92 0.3 7.11 ;
        RECT 0.565 0.45 0.755 0.64 ;
        RECT 0.565 6.92 0.755 7.11 ;
        RECT 1.075 3 1.265 3.19 ;
        RECT 1.075 4.37 1.265 4.56 ;
        RECT 2.095 3 2.285 3.19 ;
        RECT 2.095 4.37 2.285 4.56 ;
    END
  END PN
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4061 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.105 0.4 3.315 0.83 ;
        RECT 5.655 0.4 5.865 0.83 ;
        RECT 7.13 0.54 7.34 3.24 ;
        RECT 6.165 2.865 6.375 3.295 ;
        RECT 4.635 2.95 4.845 3.38 ;
        RECT 4.635 4.18 4.845 4.61 ;
        RECT 6.165 4.265 6.375 4.695 ;
        RECT 7.13 4.32 7.34 7.02 ;
        RECT 3.105 6.73 3.315 7.16 ;
        RECT 5.655 6.73 5.865 7.16 ;
      LAYER Metal2 ;
        RECT 7.135 0.54 7.335 0.585 ;
        RECT 3.065 0.585 7.335 0.785 ;
        RECT 7.135 0.785 7.335 0.83 ;
        RECT 7.135 1.985 7.335 2.995 ;
        RECT 4.595 2.995 7.335 3.195 ;
        RECT 7.135 3.195 7.335 4.365 ;
        RECT 4.595 4.365 7.335 4.565 ;
        RECT 7.135 4.565 7.335 5.575 ;
        RECT 7.135 6.73 7.335 6.775 ;
        RECT 3.065 6.775 7.335 6.975 ;
        RECT 7.135 6.975 7.335 7.02 ;
      LAYER Via1 ;
        RECT 3.115 0.59 3.305 0.78 ;
        RECT 3.115 6.78 3.305 6.97 ;
        RECT 4.645 3 4.835 3.19 ;
        RECT 4.645 4.37 4.835 4.56 ;
        RECT 5.665 0.59 5.855 0.78 ;
        RECT 5.665 6.78 5.855 6.97 ;
        RECT 6.175 3 6.365 3.19 ;
        RECT 6.175 4.37 6.365 4.56 ;
        RECT 7.14 0.59 7.33 0.78 ;
        RECT 7.14 3 7.33 3.19 ;
        RECT 7.14 4.37 7.33 4.56 ;
        RECT 7.14 6.78 7.33 6.97 ;
    END
  END GN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 2.595 0.22 2.805 0.76 ;
        RECT 4.125 0.22 4.335 1.18 ;
        RECT 2.595 6.8 2.805 7.34 ;
        RECT 4.125 6.38 4.335 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 3.02 0.765 3.56 ;
        RECT 1.575 3.02 1.785 3.56 ;
        RECT 2.595 3.02 2.805 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.555 4 0.765 4.54 ;
        RECT 1.575 4 1.785 4.54 ;
        RECT 2.595 4 2.805 4.54 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.615 0.5 3.825 1.24 ;
      RECT 4.635 0.58 4.845 1.24 ;
      RECT 5.145 0.55 5.355 1.24 ;
      RECT 6.675 0.58 6.885 1.24 ;
      RECT 5.655 2.325 6.885 2.485 ;
      RECT 5.655 2.485 5.865 3.125 ;
      RECT 6.675 2.485 6.885 3.125 ;
      RECT 3.615 2.325 5.355 2.485 ;
      RECT 3.615 2.485 3.825 3.125 ;
      RECT 5.145 2.485 5.355 3.275 ;
      RECT 3.105 2.865 3.315 3.295 ;
      RECT 4.125 2.95 4.335 3.38 ;
      RECT 4.125 4.18 4.335 4.61 ;
      RECT 3.105 4.265 3.315 4.695 ;
      RECT 3.615 4.435 3.825 5.075 ;
      RECT 5.145 4.285 5.355 5.075 ;
      RECT 3.615 5.075 5.355 5.235 ;
      RECT 5.655 4.435 5.865 5.075 ;
      RECT 6.675 4.435 6.885 5.075 ;
      RECT 5.655 5.075 6.885 5.235 ;
      RECT 4.635 6.32 4.845 6.98 ;
      RECT 6.675 6.32 6.885 6.98 ;
      RECT 5.145 6.32 5.355 7.01 ;
      RECT 3.615 6.32 3.825 7.06 ;
    LAYER Metal2 ;
      RECT 3.575 0.995 4.885 1.195 ;
      RECT 5.105 0.995 6.925 1.195 ;
      RECT 3.065 2.995 4.375 3.195 ;
      RECT 3.065 4.365 4.375 4.565 ;
      RECT 3.575 6.365 4.885 6.565 ;
      RECT 5.105 6.365 6.925 6.565 ;
    LAYER Via1 ;
      RECT 3.115 3 3.305 3.19 ;
      RECT 3.115 4.37 3.305 4.56 ;
      RECT 3.625 1 3.815 1.19 ;
      RECT 3.625 6.37 3.815 6.56 ;
      RECT 4.135 3 4.325 3.19 ;
      RECT 4.135 4.37 4.325 4.56 ;
      RECT 4.645 1 4.835 1.19 ;
      RECT 4.645 6.37 4.835 6.56 ;
      RECT 5.155 1 5.345 1.19 ;
      RECT 5.155 6.37 5.345 6.56 ;
      RECT 6.685 1 6.875 1.19 ;
      RECT 6.685 6.37 6.875 6.56 ;
  END
END rsm_pg4_ls2_x1

MACRO rsm_pg4_ls3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_ls3_x1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.93 1.06 2.245 ;
        RECT 0.77 5.315 1.06 5.63 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5993 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.28 1.93 1.57 2.245 ;
        RECT 6.38 1.93 6.67 2.245 ;
        RECT 1.28 5.315 1.57 5.63 ;
        RECT 6.38 5.315 6.67 5.63 ;
      LAYER Metal2 ;
        RECT 1.28 1.985 1.57 2.395 ;
        RECT 6.38 1.985 6.67 2.395 ;
        RECT 1.28 2.395 6.67 2.595 ;
      LAYER Via1 ;
        RECT 1.33 1.99 1.52 2.18 ;
        RECT 6.43 1.99 6.62 2.18 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5720 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.93 2.08 2.245 ;
        RECT 4.85 1.93 5.14 2.245 ;
        RECT 1.79 5.315 2.08 5.63 ;
        RECT 4.85 5.315 5.14 5.63 ;
      LAYER Metal2 ;
        RECT 1.79 5.375 2.08 5.785 ;
        RECT 4.85 5.375 5.14 5.785 ;
        RECT 1.79 5.785 5.14 5.985 ;
      LAYER Via1 ;
        RECT 1.84 5.38 2.03 5.57 ;
        RECT 4.9 5.38 5.09 5.57 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5720 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.93 2.59 2.245 ;
        RECT 4.34 1.93 4.63 2.245 ;
        RECT 2.3 5.315 2.59 5.63 ;
        RECT 4.34 5.315 4.63 5.63 ;
      LAYER Metal2 ;
        RECT 2.3 4.965 4.63 5.165 ;
        RECT 2.3 5.165 2.59 5.575 ;
        RECT 4.34 5.165 4.63 5.575 ;
      LAYER Via1 ;
        RECT 2.35 5.38 2.54 5.57 ;
        RECT 4.39 5.38 4.58 5.57 ;
    END
  END P3
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1833 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 1.93 3.1 2.245 ;
        RECT 2.81 5.315 3.1 5.63 ;
    END
  END G3
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1833 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.93 3.61 2.245 ;
        RECT 3.32 5.315 3.61 5.63 ;
    END
  END G2
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.36 1.93 5.65 2.245 ;
        RECT 5.36 5.315 5.65 5.63 ;
    END
  END G1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.93 6.16 2.245 ;
        RECT 5.87 5.315 6.16 5.63 ;
    END
  END G0
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 0.4 0.765 1.18 ;
        RECT 0.1 0.4 0.31 3.24 ;
        RECT 1.065 2.95 1.275 3.38 ;
        RECT 2.085 2.95 2.295 3.38 ;
        RECT 1.065 4.18 1.275 4.61 ;
        RECT 2.085 4.18 2.295 4.61 ;
        RECT 0.1 4.32 0.31 7.16 ;
        RECT 0.555 6.38 0.765 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.4 0.305 0.445 ;
        RECT 0.105 0.445 0.825 0.645 ;
        RECT 0.105 0.645 0.305 0.69 ;
        RECT 0.105 2.085 0.305 2.995 ;
        RECT 0.105 2.995 2.335 3.195 ;
        RECT 0.105 3.195 0.305 4.365 ;
        RECT 0.105 4.365 2.335 4.565 ;
        RECT 0.105 4.565 0.305 5.475 ;
        RECT 0.105 6.87 0.305 6.915 ;
        RECT 0.105 6.915 0.825 7.115 ;
        RECT 0.105 7.115 0.305 7.16 ;
      LAYER Via1 ;
        RECT 0.11 0.45 0.3 0.64 ;
        RECT 0.11 3 0.3 3.19 ;
        RECT 0.11 4.37 0.3 4.56 ;
        RECT 0.11 6.92 0.3 7.11 ;
        RECT 0.565 0.45 0.755 0.64 ;
        RECT 0.565 6.92 0.755 7.11 ;
        RECT 1.075 3 1.265 3.19 ;
        RECT 1.075 4.37 1.265 4.56 ;
        RECT 2.095 3 2.285 3.19 ;
        RECT 2.095 4.37 2.285 4.56 ;
    END
  END PN
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2518 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.105 0.4 3.315 0.83 ;
        RECT 5.655 0.4 5.865 0.83 ;
        RECT 7.13 0.54 7.34 3.24 ;
        RECT 4.635 2.95 4.845 3.38 ;
        RECT 6.165 2.95 6.375 3.38 ;
        RECT 4.635 4.18 4.845 4.61 ;
        RECT 6.165 4.18 6.375 4.61 ;
        RECT 7.13 4.32 7.34 7.02 ;
        RECT 3.105 6.73 3.315 7.16 ;
        RECT 5.655 6.73 5.865 7.16 ;
      LAYER Metal2 ;
        RECT 7.135 0.54 7.335 0.585 ;
        RECT 3.065 0.585 7.335 0.785 ;
        RECT 7.135 0.785 7.335 0.83 ;
        RECT 7.135 2.085 7.335 2.995 ;
        RECT 4.595 2.995 7.335 3.195 ;
        RECT 7.135 3.195 7.335 4.365 ;
        RECT 4.595 4.365 7.335 4.565 ;
        RECT 7.135 4.565 7.335 5.475 ;
        RECT 7.135 6.73 7.335 6.775 ;
        RECT 3.065 6.775 7.335 6.975 ;
        RECT 7.135 6.975 7.335 7.02 ;
      LAYER Via1 ;
        RECT 3.115 0.59 3.305 0.78 ;
        RECT 3.115 6.78 3.305 6.97 ;
        RECT 4.645 3 4.835 3.19 ;
        RECT 4.645 4.37 4.835 4.56 ;
        RECT 5.665 0.59 5.855 0.78 ;
        RECT 5.665 6.78 5.855 6.97 ;
        RECT 6.175 3 6.365 3.19 ;
        RECT 6.175 4.37 6.365 4.56 ;
        RECT 7.14 0.59 7.33 0.78 ;
        RECT 7.14 3 7.33 3.19 ;
        RECT 7.14 4.37 7.33 4.56 ;
        RECT 7.14 6.78 7.33 6.97 ;
    END
  END GN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 2.595 0.22 2.805 0.76 ;
        RECT 4.125 0.22 4.335 1.18 ;
        RECT 2.595 6.8 2.805 7.34 ;
        RECT 4.125 6.38 4.335 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 3.02 0.765 3.56 ;
        RECT 1.575 3.02 1.785 3.56 ;
        RECT 2.595 3.02 2.805 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.555 4 0.765 4.54 ;
        RECT 1.575 4 1.785 4.54 ;
        RECT 2.595 4 2.805 4.54 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.615 0.5 3.825 1.24 ;
      RECT 4.635 0.58 4.845 1.24 ;
      RECT 5.145 0.55 5.355 1.24 ;
      RECT 6.675 0.58 6.885 1.24 ;
      RECT 5.655 2.425 6.885 2.585 ;
      RECT 5.655 2.585 5.865 3.225 ;
      RECT 6.675 2.585 6.885 3.225 ;
      RECT 3.615 2.425 5.355 2.585 ;
      RECT 3.615 2.585 3.825 3.225 ;
      RECT 5.145 2.585 5.355 3.28 ;
      RECT 3.105 2.95 3.315 3.38 ;
      RECT 4.125 2.95 4.335 3.38 ;
      RECT 3.105 4.18 3.315 4.61 ;
      RECT 4.125 4.18 4.335 4.61 ;
      RECT 3.615 4.335 3.825 4.975 ;
      RECT 5.145 4.28 5.355 4.975 ;
      RECT 3.615 4.975 5.355 5.135 ;
      RECT 5.655 4.335 5.865 4.975 ;
      RECT 6.675 4.335 6.885 4.975 ;
      RECT 5.655 4.975 6.885 5.135 ;
      RECT 4.635 6.32 4.845 6.98 ;
      RECT 6.675 6.32 6.885 6.98 ;
      RECT 5.145 6.32 5.355 7.01 ;
      RECT 3.615 6.32 3.825 7.06 ;
    LAYER Metal2 ;
      RECT 3.575 0.995 4.885 1.195 ;
      RECT 5.105 0.995 6.925 1.195 ;
      RECT 3.065 2.995 4.375 3.195 ;
      RECT 3.065 4.365 4.375 4.565 ;
      RECT 3.575 6.365 4.885 6.565 ;
      RECT 5.105 6.365 6.925 6.565 ;
    LAYER Via1 ;
      RECT 3.115 3 3.305 3.19 ;
      RECT 3.115 4.37 3.305 4.56 ;
      RECT 3.625 1 3.815 1.19 ;
      RECT 3.625 6.37 3.815 6.56 ;
      RECT 4.135 3 4.325 3.19 ;
      RECT 4.135 4.37 4.325 4.56 ;
      RECT 4.645 1 4.835 1.19 ;
      RECT 4.645 6.37 4.835 6.56 ;
      RECT 5.155 1 5.345 1.19 ;
      RECT 5.155 6.37 5.345 6.56 ;
      RECT 6.685 1 6.875 1.19 ;
      RECT 6.685 6.37 6.875 6.56 ;
  END
END rsm_pg4_ls3_x1
END LIBRARY
