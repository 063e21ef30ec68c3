VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO plx_cfg_dice_hv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_cfg_dice_hv 0 0 ;
  SIZE 13.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.5440 ;
    PORT
      LAYER Metal2 ;
        RECT 1.095 0.49 1.305 1.19 ;
        RECT 8.775 0.49 8.985 1.19 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.5440 ;
    PORT
      LAYER Metal2 ;
        RECT 4.935 0.91 5.145 1.61 ;
        RECT 12.615 0.91 12.825 1.61 ;
    END
  END BLB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 ;
    PORT
      LAYER Metal2 ;
        RECT 5.895 0.695 6.105 5.185 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 ;
    PORT
      LAYER Metal2 ;
        RECT 7.815 0.695 8.025 5.185 ;
    END
  END QB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 1.4400 ;
    PORT
      LAYER Metal2 ;
        RECT 1.575 1.75 1.785 2.45 ;
        RECT 4.455 1.75 4.665 2.45 ;
        RECT 9.255 1.75 9.465 2.45 ;
        RECT 12.135 1.75 12.345 2.45 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.92 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.51 13.92 6.93 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 0 7.34 13.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.08 0.565 2.24 0.735 ;
      RECT 3.04 0.565 3.2 0.695 ;
      RECT 4 0.565 4.16 0.735 ;
      RECT 5.92 0.565 6.08 0.695 ;
      RECT 6.88 0.565 7.04 0.695 ;
      RECT 7.84 0.565 8 0.695 ;
      RECT 9.76 0.565 9.92 0.735 ;
      RECT 10.72 0.565 10.88 0.695 ;
      RECT 11.68 0.565 11.84 0.735 ;
      RECT 1.095 0.695 1.305 0.985 ;
      RECT 3.015 0.695 3.225 0.985 ;
      RECT 5.895 0.695 6.105 0.985 ;
      RECT 6.855 0.695 7.065 0.985 ;
      RECT 7.815 0.695 8.025 0.985 ;
      RECT 8.775 0.695 8.985 0.985 ;
      RECT 10.695 0.695 10.905 0.985 ;
      RECT 4.96 0.725 5.12 1.115 ;
      RECT 12.64 0.725 12.8 1.115 ;
      RECT 2.055 0.735 2.265 1.405 ;
      RECT 3.975 0.735 4.185 1.405 ;
      RECT 9.735 0.735 9.945 1.405 ;
      RECT 11.655 0.735 11.865 1.405 ;
      RECT 1.12 0.985 1.28 1.405 ;
      RECT 3.04 0.985 3.2 1.145 ;
      RECT 5.92 0.985 6.08 1.145 ;
      RECT 6.88 0.985 7.04 1.145 ;
      RECT 7.84 0.985 8 1.145 ;
      RECT 8.8 0.985 8.96 1.405 ;
      RECT 10.72 0.985 10.88 1.145 ;
      RECT 4.935 1.115 5.145 1.405 ;
      RECT 12.615 1.115 12.825 1.405 ;
      RECT 2.51 1.5 2.77 1.86 ;
      RECT 3.47 1.5 3.73 1.86 ;
      RECT 6.35 1.5 6.61 1.86 ;
      RECT 7.31 1.5 7.57 1.86 ;
      RECT 10.19 1.5 10.45 1.575 ;
      RECT 11.15 1.5 11.41 1.86 ;
      RECT 10.695 1.535 10.905 1.575 ;
      RECT 10.19 1.575 10.905 1.785 ;
      RECT 10.19 1.785 10.45 1.86 ;
      RECT 10.695 1.785 10.905 1.825 ;
      RECT 1.55 1.92 1.81 2.28 ;
      RECT 4.43 1.92 4.69 2.28 ;
      RECT 9.23 1.92 9.49 2.28 ;
      RECT 12.11 1.92 12.37 2.28 ;
      RECT 2.99 4.22 10.93 4.38 ;
      RECT 3.975 4.38 4.185 4.76 ;
      RECT 6.855 4.38 7.065 4.765 ;
      RECT 9.735 4.38 9.945 4.76 ;
      RECT 3.04 4.75 3.2 4.935 ;
      RECT 4.96 4.75 5.12 4.895 ;
      RECT 5.92 4.75 6.08 4.895 ;
      RECT 7.84 4.75 8 4.895 ;
      RECT 8.8 4.75 8.96 4.935 ;
      RECT 10.72 4.75 10.88 4.895 ;
      RECT 4 4.76 4.16 5.33 ;
      RECT 9.76 4.76 9.92 5.33 ;
      RECT 6.88 4.765 7.04 5.33 ;
      RECT 2.055 4.895 2.265 4.935 ;
      RECT 4.935 4.895 5.145 5.185 ;
      RECT 5.895 4.895 6.105 5.185 ;
      RECT 7.815 4.895 8.025 5.185 ;
      RECT 10.695 4.895 10.905 5.185 ;
      RECT 2.055 4.935 3.225 5.145 ;
      RECT 8.295 4.935 8.985 5.145 ;
      RECT 2.055 5.145 2.265 5.185 ;
      RECT 3.04 5.145 3.2 5.33 ;
      RECT 8.295 5.145 8.505 5.775 ;
      RECT 8.8 5.145 8.96 5.33 ;
      RECT 4.96 5.185 5.12 5.33 ;
      RECT 5.92 5.185 6.08 5.33 ;
      RECT 7.84 5.185 8 5.33 ;
      RECT 10.72 5.185 10.88 5.33 ;
      RECT 3.47 5.28 3.73 5.64 ;
      RECT 4.43 5.28 4.69 5.64 ;
      RECT 9.23 5.28 9.49 5.64 ;
      RECT 10.19 5.28 10.45 5.64 ;
      RECT 6.35 5.7 6.61 5.775 ;
      RECT 7.31 5.7 7.57 5.775 ;
      RECT 4.935 5.735 5.145 5.775 ;
      RECT 4.935 5.775 6.61 5.985 ;
      RECT 7.31 5.775 8.505 5.985 ;
      RECT 4.935 5.985 5.145 6.025 ;
      RECT 6.35 5.985 6.61 6.06 ;
      RECT 7.31 5.985 7.57 6.06 ;
    LAYER Via1 ;
      RECT 3.025 -0.095 3.215 0.095 ;
      RECT 6.865 -0.095 7.055 0.095 ;
      RECT 10.705 -0.095 10.895 0.095 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 3.025 0.745 3.215 0.935 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 6.865 0.745 7.055 0.935 ;
      RECT 7.825 0.745 8.015 0.935 ;
      RECT 8.785 0.745 8.975 0.935 ;
      RECT 10.705 0.745 10.895 0.935 ;
      RECT 2.065 1.165 2.255 1.355 ;
      RECT 3.985 1.165 4.175 1.355 ;
      RECT 4.945 1.165 5.135 1.355 ;
      RECT 9.745 1.165 9.935 1.355 ;
      RECT 11.665 1.165 11.855 1.355 ;
      RECT 12.625 1.165 12.815 1.355 ;
      RECT 2.545 1.585 2.735 1.775 ;
      RECT 3.505 1.585 3.695 1.775 ;
      RECT 6.385 1.585 6.575 1.775 ;
      RECT 7.345 1.585 7.535 1.775 ;
      RECT 10.705 1.585 10.895 1.775 ;
      RECT 11.185 1.585 11.375 1.775 ;
      RECT 1.585 2.005 1.775 2.195 ;
      RECT 4.465 2.005 4.655 2.195 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 12.145 2.005 12.335 2.195 ;
      RECT 6.865 4.525 7.055 4.715 ;
      RECT 2.065 4.945 2.255 5.135 ;
      RECT 4.945 4.945 5.135 5.135 ;
      RECT 5.905 4.945 6.095 5.135 ;
      RECT 7.825 4.945 8.015 5.135 ;
      RECT 10.705 4.945 10.895 5.135 ;
      RECT 3.505 5.365 3.695 5.555 ;
      RECT 4.465 5.365 4.655 5.555 ;
      RECT 9.265 5.365 9.455 5.555 ;
      RECT 10.225 5.365 10.415 5.555 ;
      RECT 4.945 5.785 5.135 5.975 ;
      RECT 6.385 5.785 6.575 5.975 ;
      RECT 7.345 5.785 7.535 5.975 ;
      RECT 2.545 7.465 2.735 7.655 ;
    LAYER Metal2 ;
      RECT 3.015 -0.145 3.225 4.095 ;
      RECT 6.855 -0.145 7.065 0.985 ;
      RECT 10.695 -0.145 10.905 0.985 ;
      RECT 2.055 1.115 2.265 5.605 ;
      RECT 2.535 1.115 2.745 1.825 ;
      RECT 3.975 1.115 4.185 3.675 ;
      RECT 9.735 1.115 9.945 3.675 ;
      RECT 11.655 1.115 11.865 2.415 ;
      RECT 11.175 1.33 11.385 2.03 ;
      RECT 3.495 1.535 3.705 2.665 ;
      RECT 6.375 1.535 6.585 6.025 ;
      RECT 7.335 1.535 7.545 6.025 ;
      RECT 10.695 1.535 10.905 2.415 ;
      RECT 10.695 2.415 11.865 2.625 ;
      RECT 10.695 2.625 10.905 5.185 ;
      RECT 3.975 3.675 4.665 3.885 ;
      RECT 9.735 3.675 10.425 3.885 ;
      RECT 4.455 3.885 4.665 4.515 ;
      RECT 10.215 3.885 10.425 5.605 ;
      RECT 2.535 4.095 3.225 4.305 ;
      RECT 2.535 4.305 2.745 7.705 ;
      RECT 6.855 4.475 7.065 6.865 ;
      RECT 4.455 4.515 5.145 4.725 ;
      RECT 4.935 4.725 5.145 6.025 ;
      RECT 3.495 4.895 3.705 5.605 ;
      RECT 4.455 5.11 4.665 5.81 ;
      RECT 9.255 5.11 9.465 5.81 ;
    LAYER Via2 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 8.785 0.745 8.975 0.935 ;
      RECT 2.545 1.165 2.735 1.355 ;
      RECT 3.985 1.165 4.175 1.355 ;
      RECT 4.945 1.165 5.135 1.355 ;
      RECT 12.625 1.165 12.815 1.355 ;
      RECT 2.065 1.585 2.255 1.775 ;
      RECT 11.185 1.585 11.375 1.775 ;
      RECT 1.585 2.005 1.775 2.195 ;
      RECT 4.465 2.005 4.655 2.195 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 12.145 2.005 12.335 2.195 ;
      RECT 3.505 2.425 3.695 2.615 ;
      RECT 7.345 2.425 7.535 2.615 ;
      RECT 9.745 2.425 9.935 2.615 ;
      RECT 3.505 4.945 3.695 5.135 ;
      RECT 10.705 4.945 10.895 5.135 ;
      RECT 2.065 5.365 2.255 5.555 ;
      RECT 4.465 5.365 4.655 5.555 ;
      RECT 6.385 5.365 6.575 5.555 ;
      RECT 9.265 5.365 9.455 5.555 ;
      RECT 6.865 6.625 7.055 6.815 ;
    LAYER Metal3 ;
      RECT 1.055 0.735 9.025 0.945 ;
      RECT 2.495 1.155 4.225 1.365 ;
      RECT 4.895 1.155 12.865 1.365 ;
      RECT 2.015 1.575 11.425 1.785 ;
      RECT 1.535 1.995 12.385 2.205 ;
      RECT 3.455 2.415 9.985 2.625 ;
      RECT 3.455 4.935 10.945 5.145 ;
      RECT 2.015 5.355 4.705 5.565 ;
      RECT 6.335 5.355 9.505 5.565 ;
  END
END plx_cfg_dice_hv

MACRO plx_lblc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_lblc 0 0 ;
  SIZE 27.36 BY 11.34 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 ;
    PORT
      LAYER Metal2 ;
        RECT 2.055 1.535 2.265 8.545 ;
        RECT 10.695 7.835 10.905 9.135 ;
        RECT 16.455 7.835 16.665 8.965 ;
        RECT 3.015 8.255 3.225 9.385 ;
        RECT 11.175 9.095 11.385 9.135 ;
        RECT 10.695 9.135 11.385 9.345 ;
        RECT 10.695 9.345 10.905 9.805 ;
        RECT 11.175 9.345 11.385 9.385 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2856 ;
    PORT
      LAYER Metal2 ;
        RECT 17.895 8.255 18.105 10.225 ;
        RECT 11.175 9.73 11.385 10.43 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 ;
    PORT
      LAYER Metal2 ;
        RECT 13.575 0.695 13.785 1.825 ;
        RECT 21.255 1.115 21.465 1.825 ;
        RECT 15.975 1.33 16.185 2.03 ;
        RECT 23.655 1.535 23.865 2.245 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 ;
    PORT
      LAYER Metal2 ;
        RECT 17.415 0.49 17.625 1.19 ;
        RECT 15.015 0.695 15.225 1.825 ;
        RECT 20.775 0.695 20.985 2.245 ;
        RECT 23.175 0.695 23.385 1.405 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 27.36 4 ;
        RECT 0 11.12 27.36 11.56 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.51 27.36 6.93 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.36 0.22 ;
        RECT 0 7.34 27.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.96 0.565 5.12 0.735 ;
      RECT 6.88 0.565 7.04 0.735 ;
      RECT 7.84 0.565 8 0.695 ;
      RECT 8.8 0.565 8.96 0.695 ;
      RECT 13.6 0.565 13.76 0.695 ;
      RECT 14.56 0.565 14.72 0.735 ;
      RECT 15.52 0.565 15.68 0.695 ;
      RECT 16.48 0.565 16.64 0.735 ;
      RECT 17.44 0.565 17.6 0.695 ;
      RECT 6.375 0.695 6.585 0.735 ;
      RECT 7.815 0.695 8.025 0.985 ;
      RECT 8.775 0.695 8.985 0.985 ;
      RECT 13.575 0.695 13.785 0.985 ;
      RECT 15.495 0.695 15.705 0.985 ;
      RECT 17.415 0.695 17.625 0.985 ;
      RECT 1.12 0.725 1.28 1.575 ;
      RECT 4 0.725 4.16 1.575 ;
      RECT 9.76 0.725 9.92 1.115 ;
      RECT 10.72 0.725 10.88 1.115 ;
      RECT 11.68 0.725 11.84 1.115 ;
      RECT 12.64 0.725 12.8 1.115 ;
      RECT 4.935 0.735 7.065 0.945 ;
      RECT 14.535 0.735 14.745 0.945 ;
      RECT 16.455 0.735 16.665 0.945 ;
      RECT 4.96 0.945 5.12 1.145 ;
      RECT 6.375 0.945 6.585 0.985 ;
      RECT 6.88 0.945 7.04 1.145 ;
      RECT 14.56 0.945 14.72 1.145 ;
      RECT 16.48 0.945 16.64 1.145 ;
      RECT 20.32 0.97 20.48 1.115 ;
      RECT 21.28 0.97 21.44 1.115 ;
      RECT 22.24 0.97 22.4 1.115 ;
      RECT 23.2 0.97 23.36 1.115 ;
      RECT 24.16 0.97 24.32 1.115 ;
      RECT 7.84 0.985 8 1.145 ;
      RECT 8.8 0.985 8.96 1.145 ;
      RECT 13.6 0.985 13.76 1.145 ;
      RECT 15.52 0.985 15.68 1.145 ;
      RECT 17.44 0.985 17.6 1.145 ;
      RECT 9.735 1.115 9.945 1.405 ;
      RECT 10.695 1.115 10.905 1.405 ;
      RECT 11.655 1.115 11.865 1.405 ;
      RECT 12.615 1.115 12.825 1.405 ;
      RECT 20.295 1.115 20.505 1.155 ;
      RECT 21.255 1.115 21.465 1.405 ;
      RECT 22.215 1.115 22.425 1.405 ;
      RECT 23.175 1.115 23.385 1.405 ;
      RECT 24.135 1.115 24.345 1.405 ;
      RECT 19.36 1.13 19.52 1.155 ;
      RECT 19.335 1.155 20.505 1.365 ;
      RECT 19.36 1.365 19.52 1.39 ;
      RECT 20.295 1.365 20.505 1.405 ;
      RECT 20.32 1.405 20.48 1.55 ;
      RECT 21.28 1.405 21.44 1.55 ;
      RECT 22.24 1.405 22.4 1.55 ;
      RECT 23.2 1.405 23.36 1.55 ;
      RECT 24.16 1.405 24.32 1.55 ;
      RECT 5.87 1.5 6.13 1.86 ;
      RECT 8.27 1.5 8.53 1.86 ;
      RECT 14.03 1.5 14.29 1.86 ;
      RECT 14.99 1.5 15.25 1.86 ;
      RECT 15.95 1.5 16.21 1.86 ;
      RECT 16.91 1.5 17.17 1.86 ;
      RECT 2.055 1.535 2.265 1.575 ;
      RECT 1.095 1.575 4.185 1.785 ;
      RECT 1.12 1.785 1.28 2.665 ;
      RECT 2.055 1.785 2.265 1.825 ;
      RECT 4 1.785 4.16 2.665 ;
      RECT 10.19 1.92 10.45 2.28 ;
      RECT 12.11 1.92 12.37 2.28 ;
      RECT 20.75 1.92 21.01 2.28 ;
      RECT 21.71 1.92 21.97 2.28 ;
      RECT 22.67 1.92 22.93 2.28 ;
      RECT 23.63 1.92 23.89 2.28 ;
      RECT 2.51 2.76 2.77 2.835 ;
      RECT 3.495 2.795 3.705 2.835 ;
      RECT 2.51 2.835 3.705 3.045 ;
      RECT 2.51 3.045 2.77 3.12 ;
      RECT 3.495 3.045 3.705 3.085 ;
      RECT 4 4.33 4.16 4.515 ;
      RECT 4.96 4.33 5.12 4.475 ;
      RECT 5.92 4.33 6.08 4.475 ;
      RECT 14.56 4.33 14.72 4.515 ;
      RECT 15.52 4.33 15.68 4.515 ;
      RECT 19.36 4.33 19.52 4.515 ;
      RECT 20.32 4.33 20.48 4.475 ;
      RECT 3.495 4.475 3.705 4.515 ;
      RECT 4.935 4.475 5.145 4.765 ;
      RECT 5.895 4.475 6.105 4.765 ;
      RECT 6.855 4.475 7.065 4.935 ;
      RECT 16.935 4.475 17.145 4.515 ;
      RECT 20.295 4.475 20.505 4.765 ;
      RECT 3.04 4.49 3.2 4.895 ;
      RECT 8.8 4.49 8.96 4.895 ;
      RECT 11.68 4.49 11.84 4.895 ;
      RECT 17.44 4.49 17.6 4.895 ;
      RECT 3.495 4.515 4.185 4.725 ;
      RECT 14.535 4.515 14.745 5.185 ;
      RECT 15.495 4.515 17.145 4.725 ;
      RECT 19.335 4.515 19.545 5.185 ;
      RECT 3.495 4.725 3.705 4.765 ;
      RECT 4 4.725 4.16 4.91 ;
      RECT 15.52 4.725 15.68 5.17 ;
      RECT 16.935 4.725 17.145 4.765 ;
      RECT 4.96 4.765 5.12 4.91 ;
      RECT 5.92 4.765 6.08 4.91 ;
      RECT 20.32 4.765 20.48 4.91 ;
      RECT 4.43 4.86 4.69 5.22 ;
      RECT 5.39 4.86 5.65 5.22 ;
      RECT 14.99 4.86 15.25 5.22 ;
      RECT 19.79 4.86 20.05 5.22 ;
      RECT 3.015 4.895 3.225 5.185 ;
      RECT 8.775 4.895 8.985 5.185 ;
      RECT 11.655 4.895 11.865 5.185 ;
      RECT 17.415 4.895 17.625 5.185 ;
      RECT 6.855 4.935 7.545 5.145 ;
      RECT 6.88 5.145 7.04 5.17 ;
      RECT 7.335 5.145 7.545 5.775 ;
      RECT 7.79 5.7 8.05 5.775 ;
      RECT 10.19 5.7 10.45 5.775 ;
      RECT 13.07 5.7 13.33 5.775 ;
      RECT 16.43 5.7 16.69 5.775 ;
      RECT 18.35 5.7 18.61 5.775 ;
      RECT 7.335 5.775 13.33 5.985 ;
      RECT 16.43 5.775 18.61 5.985 ;
      RECT 7.79 5.985 8.05 6.06 ;
      RECT 10.19 5.985 10.45 6.06 ;
      RECT 13.07 5.985 13.33 6.06 ;
      RECT 16.43 5.985 16.69 6.06 ;
      RECT 18.35 5.985 18.61 6.06 ;
      RECT 0.64 8.11 0.8 8.255 ;
      RECT 1.6 8.11 1.76 8.255 ;
      RECT 2.56 8.11 2.72 8.255 ;
      RECT 3.52 8.11 3.68 8.255 ;
      RECT 4.48 8.11 4.64 8.255 ;
      RECT 5.44 8.11 5.6 8.255 ;
      RECT 6.4 8.11 6.56 8.255 ;
      RECT 7.36 8.11 7.52 8.255 ;
      RECT 8.32 8.11 8.48 8.255 ;
      RECT 10.24 8.11 10.4 8.295 ;
      RECT 11.2 8.11 11.36 8.255 ;
      RECT 12.16 8.11 12.32 8.255 ;
      RECT 13.12 8.11 13.28 8.255 ;
      RECT 14.08 8.11 14.24 8.255 ;
      RECT 15.04 8.11 15.2 8.255 ;
      RECT 16 8.11 16.16 8.255 ;
      RECT 16.96 8.11 17.12 8.255 ;
      RECT 17.92 8.11 18.08 8.255 ;
      RECT 0.615 8.255 0.825 8.545 ;
      RECT 1.575 8.255 1.785 8.545 ;
      RECT 2.535 8.255 2.745 8.545 ;
      RECT 3.495 8.255 3.705 8.545 ;
      RECT 4.455 8.255 4.665 8.545 ;
      RECT 5.415 8.255 5.625 8.545 ;
      RECT 6.375 8.255 6.585 8.545 ;
      RECT 7.335 8.255 7.545 8.545 ;
      RECT 8.295 8.255 8.505 8.295 ;
      RECT 11.175 8.255 11.385 8.545 ;
      RECT 12.135 8.255 12.345 8.545 ;
      RECT 13.095 8.255 13.305 8.545 ;
      RECT 14.055 8.255 14.265 8.545 ;
      RECT 15.015 8.255 15.225 8.545 ;
      RECT 15.975 8.255 16.185 8.545 ;
      RECT 16.935 8.255 17.145 8.545 ;
      RECT 17.895 8.255 18.105 8.545 ;
      RECT 8.295 8.295 10.425 8.505 ;
      RECT 8.295 8.505 8.505 8.545 ;
      RECT 10.24 8.505 10.4 8.69 ;
      RECT 0.64 8.545 0.8 8.69 ;
      RECT 1.6 8.545 1.76 8.69 ;
      RECT 2.56 8.545 2.72 8.69 ;
      RECT 3.52 8.545 3.68 8.69 ;
      RECT 4.48 8.545 4.64 8.69 ;
      RECT 5.44 8.545 5.6 8.69 ;
      RECT 6.4 8.545 6.56 8.69 ;
      RECT 7.36 8.545 7.52 8.69 ;
      RECT 8.32 8.545 8.48 8.69 ;
      RECT 11.2 8.545 11.36 8.69 ;
      RECT 12.16 8.545 12.32 8.69 ;
      RECT 13.12 8.545 13.28 8.69 ;
      RECT 14.08 8.545 14.24 8.69 ;
      RECT 15.04 8.545 15.2 8.69 ;
      RECT 16 8.545 16.16 8.69 ;
      RECT 16.96 8.545 17.12 8.69 ;
      RECT 17.92 8.545 18.08 8.69 ;
      RECT 16.43 8.64 16.69 9 ;
      RECT 1.07 9.06 1.33 9.135 ;
      RECT 2.03 9.06 2.29 9.135 ;
      RECT 2.99 9.06 3.25 9.135 ;
      RECT 3.95 9.06 4.21 9.135 ;
      RECT 5.87 9.06 6.13 9.42 ;
      RECT 6.83 9.06 7.09 9.135 ;
      RECT 9.23 9.06 9.49 9.135 ;
      RECT 11.63 9.06 11.89 9.135 ;
      RECT 12.59 9.06 12.85 9.135 ;
      RECT 13.55 9.06 13.81 9.42 ;
      RECT 15.47 9.06 15.73 9.42 ;
      RECT 17.39 9.06 17.65 9.42 ;
      RECT 2.535 9.095 2.745 9.135 ;
      RECT 7.335 9.095 7.545 9.135 ;
      RECT 11.175 9.095 11.385 9.135 ;
      RECT 1.07 9.135 2.745 9.345 ;
      RECT 2.99 9.135 4.21 9.345 ;
      RECT 6.83 9.135 7.545 9.345 ;
      RECT 8.775 9.135 9.49 9.345 ;
      RECT 11.175 9.135 12.85 9.345 ;
      RECT 1.07 9.345 1.33 9.42 ;
      RECT 2.03 9.345 2.29 9.42 ;
      RECT 2.535 9.345 2.745 9.385 ;
      RECT 2.99 9.345 3.25 9.84 ;
      RECT 3.95 9.345 4.21 9.84 ;
      RECT 6.83 9.345 7.09 9.84 ;
      RECT 7.335 9.345 7.545 9.385 ;
      RECT 8.775 9.345 8.985 9.975 ;
      RECT 9.23 9.345 9.49 9.42 ;
      RECT 11.175 9.345 11.385 9.385 ;
      RECT 11.63 9.345 11.89 9.42 ;
      RECT 12.59 9.345 12.85 9.42 ;
      RECT 4.91 9.48 5.17 9.84 ;
      RECT 7.79 9.48 8.05 9.84 ;
      RECT 9.71 9.48 9.97 9.84 ;
      RECT 10.67 9.48 10.93 9.84 ;
      RECT 2.56 9.79 2.72 9.935 ;
      RECT 3.52 9.79 3.68 9.935 ;
      RECT 4.48 9.79 4.64 9.975 ;
      RECT 6.4 9.79 6.56 9.935 ;
      RECT 7.36 9.79 7.52 9.935 ;
      RECT 8.32 9.79 8.48 9.975 ;
      RECT 9.28 9.79 9.44 9.935 ;
      RECT 10.24 9.79 10.4 9.935 ;
      RECT 11.2 9.79 11.36 9.935 ;
      RECT 2.535 9.935 2.745 10.225 ;
      RECT 3.495 9.935 3.705 10.225 ;
      RECT 5.415 9.935 5.625 10.225 ;
      RECT 6.375 9.935 6.585 10.225 ;
      RECT 7.335 9.935 7.545 10.225 ;
      RECT 9.255 9.935 9.465 10.225 ;
      RECT 10.215 9.935 10.425 10.225 ;
      RECT 11.175 9.935 11.385 10.225 ;
      RECT 4.455 9.975 4.665 10.645 ;
      RECT 8.295 9.975 8.985 10.185 ;
      RECT 8.32 10.185 8.48 10.37 ;
      RECT 8.775 10.185 8.985 10.225 ;
      RECT 2.56 10.225 2.72 10.37 ;
      RECT 3.52 10.225 3.68 10.37 ;
      RECT 5.44 10.225 5.6 10.63 ;
      RECT 6.4 10.225 6.56 10.37 ;
      RECT 7.36 10.225 7.52 10.37 ;
      RECT 9.28 10.225 9.44 10.37 ;
      RECT 10.24 10.225 10.4 10.37 ;
      RECT 11.2 10.225 11.36 10.37 ;
    LAYER Via1 ;
      RECT 15.505 -0.095 15.695 0.095 ;
      RECT 6.385 0.745 6.575 0.935 ;
      RECT 7.825 0.745 8.015 0.935 ;
      RECT 8.785 0.745 8.975 0.935 ;
      RECT 13.585 0.745 13.775 0.935 ;
      RECT 15.505 0.745 15.695 0.935 ;
      RECT 17.425 0.745 17.615 0.935 ;
      RECT 9.745 1.165 9.935 1.355 ;
      RECT 10.705 1.165 10.895 1.355 ;
      RECT 11.665 1.165 11.855 1.355 ;
      RECT 12.625 1.165 12.815 1.355 ;
      RECT 20.305 1.165 20.495 1.355 ;
      RECT 21.265 1.165 21.455 1.355 ;
      RECT 22.225 1.165 22.415 1.355 ;
      RECT 23.185 1.165 23.375 1.355 ;
      RECT 24.145 1.165 24.335 1.355 ;
      RECT 2.065 1.585 2.255 1.775 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 8.305 1.585 8.495 1.775 ;
      RECT 14.065 1.585 14.255 1.775 ;
      RECT 15.025 1.585 15.215 1.775 ;
      RECT 15.985 1.585 16.175 1.775 ;
      RECT 16.945 1.585 17.135 1.775 ;
      RECT 10.225 2.005 10.415 2.195 ;
      RECT 12.145 2.005 12.335 2.195 ;
      RECT 20.785 2.005 20.975 2.195 ;
      RECT 21.745 2.005 21.935 2.195 ;
      RECT 22.705 2.005 22.895 2.195 ;
      RECT 23.665 2.005 23.855 2.195 ;
      RECT 3.505 2.845 3.695 3.035 ;
      RECT 8.305 3.685 8.495 3.875 ;
      RECT 9.265 3.685 9.455 3.875 ;
      RECT 10.225 3.685 10.415 3.875 ;
      RECT 12.145 3.685 12.335 3.875 ;
      RECT 3.505 4.525 3.695 4.715 ;
      RECT 4.945 4.525 5.135 4.715 ;
      RECT 5.905 4.525 6.095 4.715 ;
      RECT 6.865 4.525 7.055 4.715 ;
      RECT 16.945 4.525 17.135 4.715 ;
      RECT 20.305 4.525 20.495 4.715 ;
      RECT 3.025 4.945 3.215 5.135 ;
      RECT 4.465 4.945 4.655 5.135 ;
      RECT 5.425 4.945 5.615 5.135 ;
      RECT 8.785 4.945 8.975 5.135 ;
      RECT 11.665 4.945 11.855 5.135 ;
      RECT 14.545 4.945 14.735 5.135 ;
      RECT 15.025 4.945 15.215 5.135 ;
      RECT 17.425 4.945 17.615 5.135 ;
      RECT 19.345 4.945 19.535 5.135 ;
      RECT 19.825 4.945 20.015 5.135 ;
      RECT 16.465 5.785 16.655 5.975 ;
      RECT 0.625 7.465 0.815 7.655 ;
      RECT 2.545 7.465 2.735 7.655 ;
      RECT 4.465 7.465 4.655 7.655 ;
      RECT 11.185 7.465 11.375 7.655 ;
      RECT 13.105 7.465 13.295 7.655 ;
      RECT 15.025 7.465 15.215 7.655 ;
      RECT 15.985 7.465 16.175 7.655 ;
      RECT 0.625 8.305 0.815 8.495 ;
      RECT 1.585 8.305 1.775 8.495 ;
      RECT 2.545 8.305 2.735 8.495 ;
      RECT 3.505 8.305 3.695 8.495 ;
      RECT 4.465 8.305 4.655 8.495 ;
      RECT 5.425 8.305 5.615 8.495 ;
      RECT 6.385 8.305 6.575 8.495 ;
      RECT 7.345 8.305 7.535 8.495 ;
      RECT 8.305 8.305 8.495 8.495 ;
      RECT 11.185 8.305 11.375 8.495 ;
      RECT 12.145 8.305 12.335 8.495 ;
      RECT 13.105 8.305 13.295 8.495 ;
      RECT 14.065 8.305 14.255 8.495 ;
      RECT 15.025 8.305 15.215 8.495 ;
      RECT 15.985 8.305 16.175 8.495 ;
      RECT 16.945 8.305 17.135 8.495 ;
      RECT 17.905 8.305 18.095 8.495 ;
      RECT 16.465 8.725 16.655 8.915 ;
      RECT 2.545 9.145 2.735 9.335 ;
      RECT 3.025 9.145 3.215 9.335 ;
      RECT 5.905 9.145 6.095 9.335 ;
      RECT 7.345 9.145 7.535 9.335 ;
      RECT 9.265 9.145 9.455 9.335 ;
      RECT 11.185 9.145 11.375 9.335 ;
      RECT 13.585 9.145 13.775 9.335 ;
      RECT 15.505 9.145 15.695 9.335 ;
      RECT 17.425 9.145 17.615 9.335 ;
      RECT 4.945 9.565 5.135 9.755 ;
      RECT 7.825 9.565 8.015 9.755 ;
      RECT 9.745 9.565 9.935 9.755 ;
      RECT 10.705 9.565 10.895 9.755 ;
      RECT 2.545 9.985 2.735 10.175 ;
      RECT 3.505 9.985 3.695 10.175 ;
      RECT 5.425 9.985 5.615 10.175 ;
      RECT 6.385 9.985 6.575 10.175 ;
      RECT 7.345 9.985 7.535 10.175 ;
      RECT 8.785 9.985 8.975 10.175 ;
      RECT 9.265 9.985 9.455 10.175 ;
      RECT 10.225 9.985 10.415 10.175 ;
      RECT 11.185 9.985 11.375 10.175 ;
      RECT 4.465 10.405 4.655 10.595 ;
      RECT 2.545 11.245 2.735 11.435 ;
      RECT 4.465 11.245 4.655 11.435 ;
      RECT 6.385 11.245 6.575 11.435 ;
      RECT 8.785 11.245 8.975 11.435 ;
    LAYER Metal2 ;
      RECT 15.495 -0.145 15.705 3.675 ;
      RECT 6.375 0.695 6.585 7.705 ;
      RECT 7.815 0.695 8.025 4.765 ;
      RECT 8.775 0.695 8.985 3.505 ;
      RECT 10.695 0.91 10.905 1.61 ;
      RECT 22.215 0.91 22.425 1.61 ;
      RECT 24.135 0.91 24.345 1.61 ;
      RECT 9.735 1.115 9.945 8.545 ;
      RECT 11.655 1.115 11.865 3.925 ;
      RECT 12.615 1.115 12.825 2.245 ;
      RECT 14.055 1.115 14.265 3.675 ;
      RECT 20.295 1.115 20.505 6.865 ;
      RECT 5.895 1.535 6.105 5.185 ;
      RECT 8.295 1.535 8.505 3.925 ;
      RECT 16.935 1.535 17.145 4.765 ;
      RECT 22.695 1.75 22.905 2.45 ;
      RECT 10.215 1.955 10.425 3.925 ;
      RECT 12.135 1.955 12.345 3.925 ;
      RECT 21.735 1.955 21.945 5.185 ;
      RECT 3.495 2.795 3.705 4.765 ;
      RECT 4.935 3.215 5.145 4.765 ;
      RECT 6.855 3.215 7.065 4.765 ;
      RECT 7.335 3.635 7.545 8.545 ;
      RECT 9.255 3.635 9.465 9.385 ;
      RECT 14.055 3.675 15.225 3.885 ;
      RECT 15.495 3.675 16.185 3.885 ;
      RECT 15.015 3.885 15.225 5.185 ;
      RECT 15.975 3.885 16.185 7.705 ;
      RECT 5.415 4.055 5.625 5.185 ;
      RECT 16.455 4.055 16.665 6.025 ;
      RECT 1.575 4.475 1.785 8.545 ;
      RECT 19.815 4.475 20.025 5.185 ;
      RECT 4.455 4.69 4.665 5.39 ;
      RECT 19.335 4.69 19.545 5.39 ;
      RECT 3.015 4.895 3.225 6.865 ;
      RECT 8.775 4.895 8.985 6.865 ;
      RECT 11.655 4.895 11.865 6.865 ;
      RECT 14.535 4.895 14.745 6.865 ;
      RECT 17.415 4.895 17.625 6.865 ;
      RECT 0.615 7.415 0.825 8.545 ;
      RECT 2.535 7.415 2.745 9.385 ;
      RECT 4.455 7.415 4.665 8.545 ;
      RECT 11.175 7.415 11.385 8.545 ;
      RECT 12.135 7.415 12.345 11.065 ;
      RECT 13.095 7.415 13.305 8.545 ;
      RECT 15.015 7.415 15.225 8.545 ;
      RECT 17.415 7.415 17.625 9.385 ;
      RECT 5.415 8.05 5.625 8.75 ;
      RECT 16.935 8.05 17.145 8.75 ;
      RECT 3.495 8.255 3.705 8.965 ;
      RECT 6.375 8.255 6.585 8.965 ;
      RECT 8.295 8.255 8.505 8.965 ;
      RECT 13.575 8.255 13.785 10.645 ;
      RECT 14.055 8.255 14.265 9.385 ;
      RECT 15.975 8.255 16.185 9.805 ;
      RECT 15.495 8.89 15.705 9.59 ;
      RECT 5.895 9.095 6.105 10.225 ;
      RECT 7.335 9.095 7.545 9.135 ;
      RECT 7.335 9.135 8.025 9.345 ;
      RECT 7.335 9.345 7.545 9.385 ;
      RECT 7.815 9.345 8.025 9.805 ;
      RECT 4.935 9.515 5.145 10.645 ;
      RECT 5.415 9.515 5.625 10.225 ;
      RECT 9.735 9.515 9.945 11.065 ;
      RECT 7.335 9.73 7.545 10.43 ;
      RECT 9.255 9.73 9.465 10.43 ;
      RECT 2.535 9.935 2.745 11.485 ;
      RECT 3.495 9.935 3.705 11.065 ;
      RECT 6.375 9.935 6.585 11.485 ;
      RECT 8.775 9.935 8.985 11.485 ;
      RECT 10.215 9.935 10.425 10.645 ;
      RECT 4.455 10.355 4.665 11.485 ;
    LAYER Via2 ;
      RECT 15.025 0.745 15.215 0.935 ;
      RECT 17.425 0.745 17.615 0.935 ;
      RECT 20.785 0.745 20.975 0.935 ;
      RECT 23.185 0.745 23.375 0.935 ;
      RECT 10.705 1.165 10.895 1.355 ;
      RECT 14.065 1.165 14.255 1.355 ;
      RECT 20.305 1.165 20.495 1.355 ;
      RECT 22.225 1.165 22.415 1.355 ;
      RECT 24.145 1.165 24.335 1.355 ;
      RECT 13.585 1.585 13.775 1.775 ;
      RECT 15.985 1.585 16.175 1.775 ;
      RECT 21.265 1.585 21.455 1.775 ;
      RECT 23.665 1.585 23.855 1.775 ;
      RECT 12.625 2.005 12.815 2.195 ;
      RECT 16.945 2.005 17.135 2.195 ;
      RECT 22.705 2.005 22.895 2.195 ;
      RECT 4.945 3.265 5.135 3.455 ;
      RECT 6.865 3.265 7.055 3.455 ;
      RECT 8.785 3.265 8.975 3.455 ;
      RECT 7.345 3.685 7.535 3.875 ;
      RECT 11.665 3.685 11.855 3.875 ;
      RECT 3.505 4.105 3.695 4.295 ;
      RECT 5.425 4.105 5.615 4.295 ;
      RECT 16.465 4.105 16.655 4.295 ;
      RECT 1.585 4.525 1.775 4.715 ;
      RECT 7.825 4.525 8.015 4.715 ;
      RECT 16.945 4.525 17.135 4.715 ;
      RECT 19.825 4.525 20.015 4.715 ;
      RECT 4.465 4.945 4.655 5.135 ;
      RECT 5.905 4.945 6.095 5.135 ;
      RECT 15.025 4.945 15.215 5.135 ;
      RECT 19.345 4.945 19.535 5.135 ;
      RECT 21.745 4.945 21.935 5.135 ;
      RECT 3.025 6.625 3.215 6.815 ;
      RECT 8.785 6.625 8.975 6.815 ;
      RECT 11.665 6.625 11.855 6.815 ;
      RECT 14.545 6.625 14.735 6.815 ;
      RECT 17.425 6.625 17.615 6.815 ;
      RECT 20.305 6.625 20.495 6.815 ;
      RECT 6.385 7.465 6.575 7.655 ;
      RECT 12.145 7.465 12.335 7.655 ;
      RECT 17.425 7.465 17.615 7.655 ;
      RECT 10.705 7.885 10.895 8.075 ;
      RECT 16.465 7.885 16.655 8.075 ;
      RECT 2.065 8.305 2.255 8.495 ;
      RECT 3.025 8.305 3.215 8.495 ;
      RECT 5.425 8.305 5.615 8.495 ;
      RECT 9.745 8.305 9.935 8.495 ;
      RECT 13.585 8.305 13.775 8.495 ;
      RECT 16.945 8.305 17.135 8.495 ;
      RECT 3.505 8.725 3.695 8.915 ;
      RECT 6.385 8.725 6.575 8.915 ;
      RECT 8.305 8.725 8.495 8.915 ;
      RECT 14.065 9.145 14.255 9.335 ;
      RECT 15.505 9.145 15.695 9.335 ;
      RECT 5.425 9.565 5.615 9.755 ;
      RECT 7.825 9.565 8.015 9.755 ;
      RECT 15.985 9.565 16.175 9.755 ;
      RECT 5.905 9.985 6.095 10.175 ;
      RECT 7.345 9.985 7.535 10.175 ;
      RECT 9.265 9.985 9.455 10.175 ;
      RECT 11.185 9.985 11.375 10.175 ;
      RECT 17.905 9.985 18.095 10.175 ;
      RECT 4.945 10.405 5.135 10.595 ;
      RECT 10.225 10.405 10.415 10.595 ;
      RECT 13.585 10.405 13.775 10.595 ;
      RECT 3.505 10.825 3.695 11.015 ;
      RECT 9.745 10.825 9.935 11.015 ;
      RECT 12.145 10.825 12.335 11.015 ;
    LAYER Metal3 ;
      RECT 14.975 0.735 23.425 0.945 ;
      RECT 10.655 1.155 14.305 1.365 ;
      RECT 20.255 1.155 24.385 1.365 ;
      RECT 13.535 1.575 23.905 1.785 ;
      RECT 12.575 1.995 22.945 2.205 ;
      RECT 4.895 3.255 9.025 3.465 ;
      RECT 7.295 3.675 11.905 3.885 ;
      RECT 3.455 4.095 16.705 4.305 ;
      RECT 1.535 4.515 8.065 4.725 ;
      RECT 16.895 4.515 20.065 4.725 ;
      RECT 4.415 4.935 6.145 5.145 ;
      RECT 14.975 4.935 21.985 5.145 ;
      RECT 6.335 7.455 17.665 7.665 ;
      RECT 4.455 7.875 16.705 8.085 ;
      RECT 4.455 8.085 4.665 8.295 ;
      RECT 2.015 8.295 4.665 8.505 ;
      RECT 5.375 8.295 9.985 8.505 ;
      RECT 13.535 8.295 17.185 8.505 ;
      RECT 3.455 8.715 8.545 8.925 ;
      RECT 9.735 9.135 15.745 9.345 ;
      RECT 9.735 9.345 9.945 9.555 ;
      RECT 5.375 9.555 9.945 9.765 ;
      RECT 10.215 9.555 16.225 9.765 ;
      RECT 10.215 9.765 10.425 9.975 ;
      RECT 5.855 9.975 10.425 10.185 ;
      RECT 11.135 9.975 18.145 10.185 ;
      RECT 4.895 10.395 13.825 10.605 ;
      RECT 3.455 10.815 12.385 11.025 ;
  END
END plx_lblc

MACRO plx_fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_fill_1 0 0 ;
  SIZE 0.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
  OBS
  END
END plx_fill_1

MACRO plx_fill_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_fill_2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
  END
END plx_fill_2

MACRO plx_fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_fill_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
  END
END plx_fill_4

MACRO plx_fill_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_fill_8 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
  END
END plx_fill_8
END LIBRARY
