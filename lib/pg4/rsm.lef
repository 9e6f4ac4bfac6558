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
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3523 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.62 1.09 1.935 ;
        RECT 0.8 5.625 1.09 5.94 ;
    END
  END P0N
  PIN P1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7696 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.62 1.66 1.935 ;
        RECT 6.74 1.62 7.03 1.935 ;
        RECT 1.37 5.625 1.66 5.94 ;
        RECT 6.74 5.625 7.03 5.94 ;
      LAYER Metal2 ;
        RECT 1.37 1.675 1.66 2.085 ;
        RECT 6.74 1.675 7.03 2.085 ;
        RECT 1.37 2.085 7.03 2.285 ;
      LAYER Via1 ;
        RECT 1.42 1.68 1.61 1.87 ;
        RECT 6.79 1.68 6.98 1.87 ;
    END
  END P1N
  PIN P2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7176 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.62 2.23 1.935 ;
        RECT 5.18 1.62 5.47 1.935 ;
        RECT 1.94 5.625 2.23 5.94 ;
        RECT 5.18 5.625 5.47 5.94 ;
      LAYER Metal2 ;
        RECT 1.94 5.685 2.23 6.095 ;
        RECT 5.18 5.685 5.47 6.095 ;
        RECT 1.94 6.095 5.47 6.295 ;
      LAYER Via1 ;
        RECT 1.99 5.69 2.18 5.88 ;
        RECT 5.23 5.69 5.42 5.88 ;
    END
  END P2N
  PIN P3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7046 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.62 2.8 1.935 ;
        RECT 4.61 1.62 4.9 1.935 ;
        RECT 2.51 5.625 2.8 5.94 ;
        RECT 4.61 5.625 4.9 5.94 ;
      LAYER Metal2 ;
        RECT 2.51 5.275 4.9 5.475 ;
        RECT 2.51 5.475 2.8 5.885 ;
        RECT 4.61 5.475 4.9 5.885 ;
      LAYER Via1 ;
        RECT 2.56 5.69 2.75 5.88 ;
        RECT 4.66 5.69 4.85 5.88 ;
    END
  END P3N
  PIN G3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1833 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 1.62 3.34 1.935 ;
        RECT 3.05 5.625 3.34 5.94 ;
    END
  END G3N
  PIN G2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.56 1.62 3.85 1.935 ;
        RECT 3.56 5.625 3.85 5.94 ;
    END
  END G2N
  PIN G1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2613 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.72 1.62 6.01 1.935 ;
        RECT 5.72 5.625 6.01 5.94 ;
    END
  END G1N
  PIN G0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4173 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.23 1.62 6.52 1.935 ;
        RECT 6.23 5.625 6.52 5.94 ;
    END
  END G0N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3357 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.4 1.335 0.83 ;
        RECT 2.265 0.4 2.475 0.83 ;
        RECT 0.1 0.54 0.31 3.38 ;
        RECT 0.555 2.225 0.765 3.38 ;
        RECT 0.555 4.18 0.765 5.335 ;
        RECT 0.1 4.18 0.31 7.02 ;
        RECT 1.125 6.73 1.335 7.16 ;
        RECT 2.265 6.73 2.475 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.54 0.305 0.585 ;
        RECT 0.105 0.585 2.515 0.785 ;
        RECT 0.105 0.785 0.305 0.83 ;
        RECT 0.105 1.775 0.305 3.135 ;
        RECT 0.105 3.135 0.825 3.335 ;
        RECT 0.105 3.335 0.305 4.225 ;
        RECT 0.105 4.225 0.825 4.425 ;
        RECT 0.105 4.425 0.305 5.785 ;
        RECT 0.105 6.73 0.305 6.775 ;
        RECT 0.105 6.775 2.515 6.975 ;
        RECT 0.105 6.975 0.305 7.02 ;
      LAYER Via1 ;
        RECT 0.11 0.59 0.3 0.78 ;
        RECT 0.11 3.14 0.3 3.33 ;
        RECT 0.11 4.23 0.3 4.42 ;
        RECT 0.11 6.78 0.3 6.97 ;
        RECT 0.565 3.14 0.755 3.33 ;
        RECT 0.565 4.23 0.755 4.42 ;
        RECT 1.135 0.59 1.325 0.78 ;
        RECT 1.135 6.78 1.325 6.97 ;
        RECT 2.275 0.59 2.465 0.78 ;
        RECT 2.275 6.78 2.465 6.97 ;
    END
  END P
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5466 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 0.4 5.145 0.83 ;
        RECT 6.525 0.4 6.735 0.83 ;
        RECT 7.49 0.54 7.7 3.24 ;
        RECT 6.015 2.865 6.225 3.295 ;
        RECT 3.345 2.95 3.555 3.38 ;
        RECT 3.345 4.18 3.555 4.61 ;
        RECT 6.015 4.265 6.225 4.695 ;
        RECT 7.49 4.32 7.7 7.02 ;
        RECT 4.935 6.73 5.145 7.16 ;
        RECT 6.525 6.73 6.735 7.16 ;
      LAYER Metal2 ;
        RECT 7.495 0.54 7.695 0.585 ;
        RECT 4.895 0.585 7.695 0.785 ;
        RECT 7.495 0.785 7.695 0.83 ;
        RECT 7.495 1.775 7.695 2.995 ;
        RECT 3.305 2.995 7.695 3.195 ;
        RECT 7.495 3.195 7.695 4.365 ;
        RECT 3.305 4.365 7.695 4.565 ;
        RECT 7.495 4.565 7.695 5.785 ;
        RECT 7.495 6.73 7.695 6.775 ;
        RECT 4.895 6.775 7.695 6.975 ;
        RECT 7.495 6.975 7.695 7.02 ;
      LAYER Via1 ;
        RECT 3.355 3 3.545 3.19 ;
        RECT 3.355 4.37 3.545 4.56 ;
        RECT 4.945 0.59 5.135 0.78 ;
        RECT 4.945 6.78 5.135 6.97 ;
        RECT 6.025 3 6.215 3.19 ;
        RECT 6.025 4.37 6.215 4.56 ;
        RECT 6.535 0.59 6.725 0.78 ;
        RECT 6.535 6.78 6.725 6.97 ;
        RECT 7.5 0.59 7.69 0.78 ;
        RECT 7.5 3 7.69 3.19 ;
        RECT 7.5 4.37 7.69 4.56 ;
        RECT 7.5 6.78 7.69 6.97 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.555 0.22 0.765 0.76 ;
        RECT 1.695 0.22 1.905 0.76 ;
        RECT 2.835 0.22 3.045 0.76 ;
        RECT 0.555 6.8 0.765 7.34 ;
        RECT 1.695 6.8 1.905 7.34 ;
        RECT 2.835 6.8 3.045 7.34 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 3.015 3.045 3.56 ;
        RECT 4.365 2.225 4.575 3.56 ;
        RECT 0 3.56 8.16 4 ;
        RECT 2.835 4 3.045 4.545 ;
        RECT 4.365 4 4.575 5.335 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.345 0.4 3.555 0.83 ;
      RECT 4.365 0.4 4.575 0.83 ;
      RECT 3.855 0.55 4.065 1.24 ;
      RECT 5.505 0.5 5.715 1.24 ;
      RECT 6.015 0.55 6.225 1.24 ;
      RECT 7.035 0.55 7.245 1.24 ;
      RECT 5.505 2.54 5.715 3.125 ;
      RECT 4.935 2.225 5.145 3.165 ;
      RECT 7.035 2.225 7.245 3.165 ;
      RECT 3.855 2.54 4.065 3.225 ;
      RECT 3.855 4.335 4.065 5.02 ;
      RECT 5.505 4.435 5.715 5.02 ;
      RECT 4.935 4.395 5.145 5.335 ;
      RECT 7.035 4.395 7.245 5.335 ;
      RECT 6.015 6.12 7.245 6.28 ;
      RECT 6.015 6.28 6.225 7.01 ;
      RECT 7.035 6.28 7.245 7.01 ;
      RECT 3.855 6.12 5.715 6.28 ;
      RECT 3.855 6.28 4.065 7.01 ;
      RECT 5.505 6.28 5.715 7.06 ;
      RECT 3.345 6.73 3.555 7.16 ;
      RECT 4.365 6.73 4.575 7.16 ;
    LAYER Metal2 ;
      RECT 3.305 0.585 4.615 0.785 ;
      RECT 3.815 0.995 5.755 1.195 ;
      RECT 5.975 0.995 7.285 1.195 ;
      RECT 3.815 2.585 5.185 2.785 ;
      RECT 5.465 2.585 7.285 2.785 ;
      RECT 3.815 4.775 5.185 4.975 ;
      RECT 5.465 4.775 7.285 4.975 ;
      RECT 3.305 6.775 4.615 6.975 ;
    LAYER Via1 ;
      RECT 3.355 0.59 3.545 0.78 ;
      RECT 3.355 6.78 3.545 6.97 ;
      RECT 3.865 1 4.055 1.19 ;
      RECT 3.865 2.59 4.055 2.78 ;
      RECT 3.865 4.78 4.055 4.97 ;
      RECT 4.375 0.59 4.565 0.78 ;
      RECT 4.375 6.78 4.565 6.97 ;
      RECT 4.945 2.59 5.135 2.78 ;
      RECT 4.945 4.78 5.135 4.97 ;
      RECT 5.515 1 5.705 1.19 ;
      RECT 5.515 2.59 5.705 2.78 ;
      RECT 5.515 4.78 5.705 4.97 ;
      RECT 6.025 1 6.215 1.19 ;
      RECT 7.045 1 7.235 1.19 ;
      RECT 7.045 2.59 7.235 2.78 ;
      RECT 7.045 4.78 7.235 4.97 ;
  END
END rsm_pg4_hs2_x1

MACRO rsm_pg4_hs3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_hs3_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3523 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.62 1.09 1.935 ;
        RECT 0.8 5.625 1.09 5.94 ;
    END
  END P0N
  PIN P1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7358 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.62 1.66 1.935 ;
        RECT 7.01 1.62 7.3 1.935 ;
        RECT 1.37 5.625 1.66 5.94 ;
        RECT 7.01 5.625 7.3 5.94 ;
      LAYER Metal2 ;
        RECT 1.37 1.675 1.66 2.085 ;
        RECT 7.01 1.675 7.3 2.085 ;
        RECT 1.37 2.085 7.3 2.285 ;
      LAYER Via1 ;
        RECT 1.42 1.68 1.61 1.87 ;
        RECT 7.06 1.68 7.25 1.87 ;
    END
  END P1N
  PIN P2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7046 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.62 2.23 1.935 ;
        RECT 5.3 1.62 5.59 1.935 ;
        RECT 1.94 5.625 2.23 5.94 ;
        RECT 5.3 5.625 5.59 5.94 ;
      LAYER Metal2 ;
        RECT 1.94 5.685 2.23 6.095 ;
        RECT 5.3 5.685 5.59 6.095 ;
        RECT 1.94 6.095 5.59 6.295 ;
      LAYER Via1 ;
        RECT 1.99 5.69 2.18 5.88 ;
        RECT 5.35 5.69 5.54 5.88 ;
    END
  END P2N
  PIN P3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7046 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.62 2.8 1.935 ;
        RECT 4.73 1.62 5.02 1.935 ;
        RECT 2.51 5.625 2.8 5.94 ;
        RECT 4.73 5.625 5.02 5.94 ;
      LAYER Metal2 ;
        RECT 2.51 5.275 5.02 5.475 ;
        RECT 2.51 5.475 2.8 5.885 ;
        RECT 4.73 5.475 5.02 5.885 ;
      LAYER Via1 ;
        RECT 2.56 5.69 2.75 5.88 ;
        RECT 4.78 5.69 4.97 5.88 ;
    END
  END P3N
  PIN G3N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 1.62 3.37 1.935 ;
        RECT 3.08 5.625 3.37 5.94 ;
    END
  END G3N
  PIN G2N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1755 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 1.62 3.94 1.935 ;
        RECT 3.65 5.625 3.94 5.94 ;
    END
  END G2N
  PIN G1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2275 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.62 6.16 1.935 ;
        RECT 5.87 5.625 6.16 5.94 ;
    END
  END G1N
  PIN G0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.44 1.62 6.73 1.935 ;
        RECT 6.44 5.625 6.73 5.94 ;
    END
  END G0N
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3357 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.4 1.335 0.83 ;
        RECT 2.265 0.4 2.475 0.83 ;
        RECT 0.1 0.54 0.31 3.38 ;
        RECT 0.555 2.225 0.765 3.38 ;
        RECT 0.555 4.18 0.765 5.335 ;
        RECT 0.1 4.18 0.31 7.02 ;
        RECT 1.125 6.73 1.335 7.16 ;
        RECT 2.265 6.73 2.475 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.54 0.305 0.585 ;
        RECT 0.105 0.585 2.515 0.785 ;
        RECT 0.105 0.785 0.305 0.83 ;
        RECT 0.105 1.775 0.305 3.135 ;
        RECT 0.105 3.135 0.825 3.335 ;
        RECT 0.105 3.335 0.305 4.225 ;
        RECT 0.105 4.225 0.825 4.425 ;
        RECT 0.105 4.425 0.305 5.785 ;
        RECT 0.105 6.73 0.305 6.775 ;
        RECT 0.105 6.775 2.515 6.975 ;
        RECT 0.105 6.975 0.305 7.02 ;
      LAYER Via1 ;
        RECT 0.11 0.59 0.3 0.78 ;
        RECT 0.11 3.14 0.3 3.33 ;
        RECT 0.11 4.23 0.3 4.42 ;
        RECT 0.11 6.78 0.3 6.97 ;
        RECT 0.565 3.14 0.755 3.33 ;
        RECT 0.565 4.23 0.755 4.42 ;
        RECT 1.135 0.59 1.325 0.78 ;
        RECT 1.135 6.78 1.325 6.97 ;
        RECT 2.275 0.59 2.465 0.78 ;
        RECT 2.275 6.78 2.465 6.97 ;
    END
  END P
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.055 0.4 5.265 0.83 ;
        RECT 6.765 0.4 6.975 0.83 ;
        RECT 7.79 0.54 8 3.24 ;
        RECT 6.195 2.865 6.405 3.295 ;
        RECT 3.405 2.95 3.615 3.38 ;
        RECT 3.405 4.18 3.615 4.61 ;
        RECT 6.195 4.265 6.405 4.695 ;
        RECT 7.79 4.32 8 7.02 ;
        RECT 5.055 6.73 5.265 7.16 ;
        RECT 6.765 6.73 6.975 7.16 ;
      LAYER Metal2 ;
        RECT 7.795 0.54 7.995 0.585 ;
        RECT 5.015 0.585 7.995 0.785 ;
        RECT 7.795 0.785 7.995 0.83 ;
        RECT 7.795 1.775 7.995 2.995 ;
        RECT 3.365 2.995 7.995 3.195 ;
        RECT 7.795 3.195 7.995 4.365 ;
        RECT 3.365 4.365 7.995 4.565 ;
        RECT 7.795 4.565 7.995 5.785 ;
        RECT 7.795 6.73 7.995 6.775 ;
        RECT 5.015 6.775 7.995 6.975 ;
        RECT 7.795 6.975 7.995 7.02 ;
      LAYER Via1 ;
        RECT 3.415 3 3.605 3.19 ;
        RECT 3.415 4.37 3.605 4.56 ;
        RECT 5.065 0.59 5.255 0.78 ;
        RECT 5.065 6.78 5.255 6.97 ;
        RECT 6.205 3 6.395 3.19 ;
        RECT 6.205 4.37 6.395 4.56 ;
        RECT 6.775 0.59 6.965 0.78 ;
        RECT 6.775 6.78 6.965 6.97 ;
        RECT 7.8 0.59 7.99 0.78 ;
        RECT 7.8 3 7.99 3.19 ;
        RECT 7.8 4.37 7.99 4.56 ;
        RECT 7.8 6.78 7.99 6.97 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.555 0.22 0.765 0.76 ;
        RECT 1.695 0.22 1.905 0.76 ;
        RECT 2.835 0.22 3.045 0.76 ;
        RECT 0.555 6.8 0.765 7.34 ;
        RECT 1.695 6.8 1.905 7.34 ;
        RECT 2.835 6.8 3.045 7.34 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 3.015 3.045 3.56 ;
        RECT 4.485 2.225 4.695 3.56 ;
        RECT 0 3.56 8.16 4 ;
        RECT 2.835 4 3.045 4.545 ;
        RECT 4.485 4 4.695 5.335 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.405 0.4 3.615 0.83 ;
      RECT 4.485 0.4 4.695 0.83 ;
      RECT 3.975 0.5 4.185 1.24 ;
      RECT 5.625 0.5 5.835 1.24 ;
      RECT 6.195 0.5 6.405 1.24 ;
      RECT 7.335 0.5 7.545 1.24 ;
      RECT 5.625 2.54 5.835 3.125 ;
      RECT 5.055 2.225 5.265 3.165 ;
      RECT 7.335 2.225 7.545 3.165 ;
      RECT 3.975 2.54 4.185 3.225 ;
      RECT 3.975 4.335 4.185 5.02 ;
      RECT 5.625 4.435 5.835 5.02 ;
      RECT 5.055 4.395 5.265 5.335 ;
      RECT 7.335 4.395 7.545 5.335 ;
      RECT 3.975 6.12 5.835 6.28 ;
      RECT 3.975 6.28 4.185 7.06 ;
      RECT 5.625 6.28 5.835 7.06 ;
      RECT 6.195 6.12 7.545 6.28 ;
      RECT 6.195 6.28 6.405 7.06 ;
      RECT 7.335 6.28 7.545 7.06 ;
      RECT 3.405 6.73 3.615 7.16 ;
      RECT 4.485 6.73 4.695 7.16 ;
    LAYER Metal2 ;
      RECT 3.365 0.585 4.735 0.785 ;
      RECT 3.935 0.995 5.875 1.195 ;
      RECT 6.155 0.995 7.585 1.195 ;
      RECT 3.935 2.585 5.305 2.785 ;
      RECT 5.585 2.585 7.585 2.785 ;
      RECT 3.935 4.775 5.305 4.975 ;
      RECT 5.585 4.775 7.585 4.975 ;
      RECT 3.365 6.775 4.735 6.975 ;
    LAYER Via1 ;
      RECT 3.415 0.59 3.605 0.78 ;
      RECT 3.415 6.78 3.605 6.97 ;
      RECT 3.985 1 4.175 1.19 ;
      RECT 3.985 2.59 4.175 2.78 ;
      RECT 3.985 4.78 4.175 4.97 ;
      RECT 4.495 0.59 4.685 0.78 ;
      RECT 4.495 6.78 4.685 6.97 ;
      RECT 5.065 2.59 5.255 2.78 ;
      RECT 5.065 4.78 5.255 4.97 ;
      RECT 5.635 1 5.825 1.19 ;
      RECT 5.635 2.59 5.825 2.78 ;
      RECT 5.635 4.78 5.825 4.97 ;
      RECT 6.205 1 6.395 1.19 ;
      RECT 7.345 1 7.535 1.19 ;
      RECT 7.345 2.59 7.535 2.78 ;
      RECT 7.345 4.78 7.535 4.97 ;
  END
END rsm_pg4_hs3_x1

MACRO rsm_pg4_ls2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_ls2_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2483 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.83 1.09 2.145 ;
        RECT 0.8 5.415 1.09 5.73 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.83 1.66 2.145 ;
        RECT 6.8 1.83 7.09 2.145 ;
        RECT 1.37 5.415 1.66 5.73 ;
        RECT 6.8 5.415 7.09 5.73 ;
      LAYER Metal2 ;
        RECT 1.37 1.885 1.66 2.295 ;
        RECT 6.8 1.885 7.09 2.295 ;
        RECT 1.37 2.295 7.09 2.495 ;
      LAYER Via1 ;
        RECT 1.42 1.89 1.61 2.08 ;
        RECT 6.85 1.89 7.04 2.08 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5356 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.83 2.23 2.145 ;
        RECT 5.27 1.83 5.56 2.145 ;
        RECT 1.94 5.415 2.23 5.73 ;
        RECT 5.27 5.415 5.56 5.73 ;
      LAYER Metal2 ;
        RECT 1.94 5.475 2.23 5.885 ;
        RECT 5.27 5.475 5.56 5.885 ;
        RECT 1.94 5.885 5.56 6.085 ;
      LAYER Via1 ;
        RECT 1.99 5.48 2.18 5.67 ;
        RECT 5.32 5.48 5.51 5.67 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5096 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.83 2.8 2.145 ;
        RECT 4.73 1.83 5.02 2.145 ;
        RECT 2.51 5.415 2.8 5.73 ;
        RECT 4.73 5.415 5.02 5.73 ;
      LAYER Metal2 ;
        RECT 2.51 5.065 5.02 5.265 ;
        RECT 2.51 5.265 2.8 5.675 ;
        RECT 4.73 5.265 5.02 5.675 ;
      LAYER Via1 ;
        RECT 2.56 5.48 2.75 5.67 ;
        RECT 4.78 5.48 4.97 5.67 ;
    END
  END P3
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 1.83 3.37 2.145 ;
        RECT 3.08 5.415 3.37 5.73 ;
    END
  END G3
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2275 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 1.83 3.94 2.145 ;
        RECT 3.65 5.415 3.94 5.73 ;
    END
  END G2
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2613 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.78 1.83 6.07 2.145 ;
        RECT 5.78 5.415 6.07 5.73 ;
    END
  END G1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3653 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.29 1.83 6.58 2.145 ;
        RECT 6.29 5.415 6.58 5.73 ;
    END
  END G0
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0388 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 0.4 0.765 1.18 ;
        RECT 0.1 0.4 0.31 3.24 ;
        RECT 1.125 2.95 1.335 3.38 ;
        RECT 2.265 2.95 2.475 3.38 ;
        RECT 1.125 4.18 1.335 4.61 ;
        RECT 2.265 4.18 2.475 4.61 ;
        RECT 0.1 4.32 0.31 7.16 ;
        RECT 0.555 6.38 0.765 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.4 0.305 0.445 ;
        RECT 0.105 0.445 0.825 0.645 ;
        RECT 0.105 0.645 0.305 0.69 ;
        RECT 0.105 1.985 0.305 2.995 ;
        RECT 0.105 2.995 2.515 3.195 ;
        RECT 0.105 3.195 0.305 4.365 ;
        RECT 0.105 4.365 2.515 4.565 ;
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
        RECT 1.135 3 1.325 3.19 ;
        RECT 1.135 4.37 1.325 4.56 ;
        RECT 2.275 3 2.465 3.19 ;
        RECT 2.275 4.37 2.465 4.56 ;
    END
  END PN
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.405 0.4 3.615 0.83 ;
        RECT 6.075 0.4 6.285 0.83 ;
        RECT 7.55 0.54 7.76 3.24 ;
        RECT 6.585 2.865 6.795 3.295 ;
        RECT 5.055 2.95 5.265 3.38 ;
        RECT 5.055 4.18 5.265 4.61 ;
        RECT 6.585 4.265 6.795 4.695 ;
        RECT 7.55 4.32 7.76 7.02 ;
        RECT 3.405 6.73 3.615 7.16 ;
        RECT 6.075 6.73 6.285 7.16 ;
      LAYER Metal2 ;
        RECT 7.555 0.54 7.755 0.585 ;
        RECT 3.365 0.585 7.755 0.785 ;
        RECT 7.555 0.785 7.755 0.83 ;
        RECT 7.555 1.985 7.755 2.995 ;
        RECT 5.015 2.995 7.755 3.195 ;
        RECT 7.555 3.195 7.755 4.365 ;
        RECT 5.015 4.365 7.755 4.565 ;
        RECT 7.555 4.565 7.755 5.575 ;
        RECT 7.555 6.73 7.755 6.775 ;
        RECT 3.365 6.775 7.755 6.975 ;
        RECT 7.555 6.975 7.755 7.02 ;
      LAYER Via1 ;
        RECT 3.415 0.59 3.605 0.78 ;
        RECT 3.415 6.78 3.605 6.97 ;
        RECT 5.065 3 5.255 3.19 ;
        RECT 5.065 4.37 5.255 4.56 ;
        RECT 6.085 0.59 6.275 0.78 ;
        RECT 6.085 6.78 6.275 6.97 ;
        RECT 6.595 3 6.785 3.19 ;
        RECT 6.595 4.37 6.785 4.56 ;
        RECT 7.56 0.59 7.75 0.78 ;
        RECT 7.56 3 7.75 3.19 ;
        RECT 7.56 4.37 7.75 4.56 ;
        RECT 7.56 6.78 7.75 6.97 ;
    END
  END GN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 2.835 0.22 3.045 0.76 ;
        RECT 4.485 0.22 4.695 1.18 ;
        RECT 2.835 6.8 3.045 7.34 ;
        RECT 4.485 6.38 4.695 7.34 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 3.02 0.765 3.56 ;
        RECT 1.695 3.02 1.905 3.56 ;
        RECT 2.835 3.02 3.045 3.56 ;
        RECT 0 3.56 8.16 4 ;
        RECT 0.555 4 0.765 4.54 ;
        RECT 1.695 4 1.905 4.54 ;
        RECT 2.835 4 3.045 4.54 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.975 0.5 4.185 1.24 ;
      RECT 5.055 0.58 5.265 1.24 ;
      RECT 5.565 0.55 5.775 1.24 ;
      RECT 7.095 0.58 7.305 1.24 ;
      RECT 6.075 2.325 7.305 2.485 ;
      RECT 6.075 2.485 6.285 3.125 ;
      RECT 7.095 2.485 7.305 3.125 ;
      RECT 3.975 2.325 5.775 2.485 ;
      RECT 3.975 2.485 4.185 3.125 ;
      RECT 5.565 2.485 5.775 3.275 ;
      RECT 3.405 2.865 3.615 3.295 ;
      RECT 4.485 2.95 4.695 3.38 ;
      RECT 4.485 4.18 4.695 4.61 ;
      RECT 3.405 4.265 3.615 4.695 ;
      RECT 3.975 4.435 4.185 5.075 ;
      RECT 5.565 4.285 5.775 5.075 ;
      RECT 3.975 5.075 5.775 5.235 ;
      RECT 6.075 4.435 6.285 5.075 ;
      RECT 7.095 4.435 7.305 5.075 ;
      RECT 6.075 5.075 7.305 5.235 ;
      RECT 5.055 6.32 5.265 6.98 ;
      RECT 7.095 6.32 7.305 6.98 ;
      RECT 5.565 6.32 5.775 7.01 ;
      RECT 3.975 6.32 4.185 7.06 ;
    LAYER Metal2 ;
      RECT 3.935 0.995 5.305 1.195 ;
      RECT 5.525 0.995 7.345 1.195 ;
      RECT 3.365 2.995 4.735 3.195 ;
      RECT 3.365 4.365 4.735 4.565 ;
      RECT 3.935 6.365 5.305 6.565 ;
      RECT 5.525 6.365 7.345 6.565 ;
    LAYER Via1 ;
      RECT 3.415 3 3.605 3.19 ;
      RECT 3.415 4.37 3.605 4.56 ;
      RECT 3.985 1 4.175 1.19 ;
      RECT 3.985 6.37 4.175 6.56 ;
      RECT 4.495 3 4.685 3.19 ;
      RECT 4.495 4.37 4.685 4.56 ;
      RECT 5.065 1 5.255 1.19 ;
      RECT 5.065 6.37 5.255 6.56 ;
      RECT 5.575 1 5.765 1.19 ;
      RECT 5.575 6.37 5.765 6.56 ;
      RECT 7.105 1 7.295 1.19 ;
      RECT 7.105 6.37 7.295 6.56 ;
  END
END rsm_pg4_ls2_x1

MACRO rsm_pg4_ls3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rsm_pg4_ls3_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE rsm_DoubleSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2470 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.93 1.09 2.245 ;
        RECT 0.8 5.315 1.09 5.63 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5603 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.93 1.66 2.245 ;
        RECT 6.86 1.93 7.15 2.245 ;
        RECT 1.37 5.315 1.66 5.63 ;
        RECT 6.86 5.315 7.15 5.63 ;
      LAYER Metal2 ;
        RECT 1.37 1.985 1.66 2.395 ;
        RECT 6.86 1.985 7.15 2.395 ;
        RECT 1.37 2.395 7.15 2.595 ;
      LAYER Via1 ;
        RECT 1.42 1.99 1.61 2.18 ;
        RECT 6.91 1.99 7.1 2.18 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5083 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.93 2.23 2.245 ;
        RECT 5.3 1.93 5.59 2.245 ;
        RECT 1.94 5.315 2.23 5.63 ;
        RECT 5.3 5.315 5.59 5.63 ;
      LAYER Metal2 ;
        RECT 1.94 5.375 2.23 5.785 ;
        RECT 5.3 5.375 5.59 5.785 ;
        RECT 1.94 5.785 5.59 5.985 ;
      LAYER Via1 ;
        RECT 1.99 5.38 2.18 5.57 ;
        RECT 5.35 5.38 5.54 5.57 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.93 2.8 2.245 ;
        RECT 4.73 1.93 5.02 2.245 ;
        RECT 2.51 5.315 2.8 5.63 ;
        RECT 4.73 5.315 5.02 5.63 ;
      LAYER Metal2 ;
        RECT 2.51 4.965 5.02 5.165 ;
        RECT 2.51 5.165 2.8 5.575 ;
        RECT 4.73 5.165 5.02 5.575 ;
      LAYER Via1 ;
        RECT 2.56 5.38 2.75 5.57 ;
        RECT 4.78 5.38 4.97 5.57 ;
    END
  END P3
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1573 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 1.93 3.37 2.245 ;
        RECT 3.08 5.315 3.37 5.63 ;
    END
  END G3
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1755 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 1.93 3.94 2.245 ;
        RECT 3.65 5.315 3.94 5.63 ;
    END
  END G2
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.84 1.93 6.13 2.245 ;
        RECT 5.84 5.315 6.13 5.63 ;
    END
  END G1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.35 1.93 6.64 2.245 ;
        RECT 6.35 5.315 6.64 5.63 ;
    END
  END G0
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0360 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 0.4 0.765 1.18 ;
        RECT 0.1 0.4 0.31 3.24 ;
        RECT 1.125 2.95 1.335 3.38 ;
        RECT 2.265 2.95 2.475 3.38 ;
        RECT 1.125 4.18 1.335 4.61 ;
        RECT 2.265 4.18 2.475 4.61 ;
        RECT 0.1 4.32 0.31 7.16 ;
        RECT 0.555 6.38 0.765 7.16 ;
      LAYER Metal2 ;
        RECT 0.105 0.4 0.305 0.445 ;
        RECT 0.105 0.445 0.825 0.645 ;
        RECT 0.105 0.645 0.305 0.69 ;
        RECT 0.105 2.085 0.305 2.995 ;
        RECT 0.105 2.995 2.515 3.195 ;
        RECT 0.105 3.195 0.305 4.365 ;
        RECT 0.105 4.365 2.515 4.565 ;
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
        RECT 1.135 3 1.325 3.19 ;
        RECT 1.135 4.37 1.325 4.56 ;
        RECT 2.275 3 2.465 3.19 ;
        RECT 2.275 4.37 2.465 4.56 ;
    END
  END PN
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2713 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.405 0.4 3.615 0.83 ;
        RECT 6.135 0.4 6.345 0.83 ;
        RECT 7.61 0.54 7.82 3.24 ;
        RECT 5.055 2.95 5.265 3.38 ;
        RECT 6.645 2.95 6.855 3.38 ;
        RECT 5.055 4.18 5.265 4.61 ;
        RECT 6.645 4.18 6.855 4.61 ;
        RECT 7.61 4.32 7.82 7.02 ;
        RECT 3.405 6.73 3.615 7.16 ;
        RECT 6.135 6.73 6.345 7.16 ;
      LAYER Metal2 ;
        RECT 7.615 0.54 7.815 0.585 ;
        RECT 3.365 0.585 7.815 0.785 ;
        RECT 7.615 0.785 7.815 0.83 ;
        RECT 7.615 2.085 7.815 2.995 ;
        RECT 5.015 2.995 7.815 3.195 ;
        RECT 7.615 3.195 7.815 4.365 ;
        RECT 5.015 4.365 7.815 4.565 ;
        RECT 7.615 4.565 7.815 5.475 ;
        RECT 7.615 6.73 7.815 6.775 ;
        RECT 3.365 6.775 7.815 6.975 ;
        RECT 7.615 6.975 7.815 7.02 ;
      LAYER Via1 ;
        RECT 3.415 0.59 3.605 0.78 ;
        RECT 3.415 6.78 3.605 6.97 ;
        RECT 5.065 3 5.255 3.19 ;
        RECT 5.065 4.37 5.255 4.56 ;
        RECT 6.145 0.59 6.335 0.78 ;
        RECT 6.145 6.78 6.335 6.97 ;
        RECT 6.655 3 6.845 3.19 ;
        RECT 6.655 4.37 6.845 4.56 ;
        RECT 7.62 0.59 7.81 0.78 ;
        RECT 7.62 3 7.81 3.19 ;
        RECT 7.62 4.37 7.81 4.56 ;
        RECT 7.62 6.78 7.81 6.97 ;
    END
  END GN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 2.835 0.22 3.045 0.76 ;
        RECT 4.485 0.22 4.695 1.18 ;
        RECT 2.835 6.8 3.045 7.34 ;
        RECT 4.485 6.38 4.695 7.34 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 3.02 0.765 3.56 ;
        RECT 1.695 3.02 1.905 3.56 ;
        RECT 2.835 3.02 3.045 3.56 ;
        RECT 0 3.56 8.16 4 ;
        RECT 0.555 4 0.765 4.54 ;
        RECT 1.695 4 1.905 4.54 ;
        RECT 2.835 4 3.045 4.54 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.975 0.5 4.185 1.24 ;
      RECT 5.055 0.58 5.265 1.24 ;
      RECT 5.625 0.55 5.835 1.24 ;
      RECT 7.155 0.58 7.365 1.24 ;
      RECT 6.135 2.425 7.365 2.585 ;
      RECT 6.135 2.585 6.345 3.225 ;
      RECT 7.155 2.585 7.365 3.225 ;
      RECT 3.975 2.425 5.835 2.585 ;
      RECT 3.975 2.585 4.185 3.225 ;
      RECT 5.625 2.585 5.835 3.28 ;
      RECT 3.405 2.95 3.615 3.38 ;
      RECT 4.485 2.95 4.695 3.38 ;
      RECT 3.405 4.18 3.615 4.61 ;
      RECT 4.485 4.18 4.695 4.61 ;
      RECT 3.975 4.335 4.185 4.975 ;
      RECT 5.625 4.28 5.835 4.975 ;
      RECT 3.975 4.975 5.835 5.135 ;
      RECT 6.135 4.335 6.345 4.975 ;
      RECT 7.155 4.335 7.365 4.975 ;
      RECT 6.135 4.975 7.365 5.135 ;
      RECT 5.055 6.32 5.265 6.98 ;
      RECT 7.155 6.32 7.365 6.98 ;
      RECT 5.625 6.32 5.835 7.01 ;
      RECT 3.975 6.32 4.185 7.06 ;
    LAYER Metal2 ;
      RECT 3.935 0.995 5.305 1.195 ;
      RECT 5.585 0.995 7.405 1.195 ;
      RECT 3.365 2.995 4.735 3.195 ;
      RECT 3.365 4.365 4.735 4.565 ;
      RECT 3.935 6.365 5.305 6.565 ;
      RECT 5.585 6.365 7.405 6.565 ;
    LAYER Via1 ;
      RECT 3.415 3 3.605 3.19 ;
      RECT 3.415 4.37 3.605 4.56 ;
      RECT 3.985 1 4.175 1.19 ;
      RECT 3.985 6.37 4.175 6.56 ;
      RECT 4.495 3 4.685 3.19 ;
      RECT 4.495 4.37 4.685 4.56 ;
      RECT 5.065 1 5.255 1.19 ;
      RECT 5.065 6.37 5.255 6.56 ;
      RECT 5.635 1 5.825 1.19 ;
      RECT 5.635 6.37 5.825 6.56 ;
      RECT 7.165 1 7.355 1.19 ;
      RECT 7.165 6.37 7.355 6.56 ;
  END
END rsm_pg4_ls3_x1
END LIBRARY
