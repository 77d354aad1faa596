VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram10t_8x8
  CLASS BLOCK ;
  FOREIGN sram10t_8x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 38.240 BY 33.600 ;
  SYMMETRY X Y ;
  PIN DIN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.055 0.000 1.195 0.300 ;
        RECT 1.055 33.300 1.195 33.600 ;
    END
  END DIN0
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.465 0.000 0.605 0.300 ;
        RECT 0.465 33.300 0.605 33.600 ;
    END
  END DOUT0
  PIN DIN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.365 0.000 8.505 0.300 ;
        RECT 8.365 33.300 8.505 33.600 ;
    END
  END DIN1
  PIN DOUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.955 0.000 9.095 0.300 ;
        RECT 8.955 33.300 9.095 33.600 ;
    END
  END DOUT1
  PIN DIN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.615 0.000 10.755 0.300 ;
        RECT 10.615 33.300 10.755 33.600 ;
    END
  END DIN2
  PIN DOUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.025 0.000 10.165 0.300 ;
        RECT 10.025 33.300 10.165 33.600 ;
    END
  END DOUT2
  PIN DIN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.925 0.000 18.065 0.300 ;
        RECT 17.925 33.300 18.065 33.600 ;
    END
  END DIN3
  PIN DOUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.515 0.000 18.655 0.300 ;
        RECT 18.515 33.300 18.655 33.600 ;
    END
  END DOUT3
  PIN DIN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.175 0.000 20.315 0.300 ;
        RECT 20.175 33.300 20.315 33.600 ;
    END
  END DIN4
  PIN DOUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.585 0.000 19.725 0.300 ;
        RECT 19.585 33.300 19.725 33.600 ;
    END
  END DOUT4
  PIN DIN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.485 0.000 27.625 0.300 ;
        RECT 27.485 33.300 27.625 33.600 ;
    END
  END DIN5
  PIN DOUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.075 0.000 28.215 0.300 ;
        RECT 28.075 33.300 28.215 33.600 ;
    END
  END DOUT5
  PIN DIN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.735 0.000 29.875 0.300 ;
        RECT 29.735 33.300 29.875 33.600 ;
    END
  END DIN6
  PIN DOUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.145 0.000 29.285 0.300 ;
        RECT 29.145 33.300 29.285 33.600 ;
    END
  END DOUT6
  PIN DIN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.045 0.000 37.185 0.300 ;
        RECT 37.045 33.300 37.185 33.600 ;
    END
  END DIN7
  PIN DOUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.635 0.000 37.775 0.300 ;
        RECT 37.635 33.300 37.775 33.600 ;
    END
  END DOUT7
  PIN W0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.285 0.300 2.615 ;
        RECT 37.940 2.285 38.240 2.615 ;
    END
  END W0
  PIN WB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.305 0.300 1.635 ;
        RECT 37.940 1.305 38.240 1.635 ;
    END
  END WB0
  PIN R0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.245 0.300 0.575 ;
        RECT 37.940 0.245 38.240 0.575 ;
    END
  END R0
  PIN RB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.625 0.300 3.955 ;
        RECT 37.940 3.625 38.240 3.955 ;
    END
  END RB0
  PIN W1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 5.785 0.300 6.115 ;
        RECT 37.940 5.785 38.240 6.115 ;
    END
  END W1
  PIN WB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.765 0.300 7.095 ;
        RECT 37.940 6.765 38.240 7.095 ;
    END
  END WB1
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 7.825 0.300 8.155 ;
        RECT 37.940 7.825 38.240 8.155 ;
    END
  END R1
  PIN RB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.445 0.300 4.775 ;
        RECT 37.940 4.445 38.240 4.775 ;
    END
  END RB1
  PIN W2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.685 0.300 11.015 ;
        RECT 37.940 10.685 38.240 11.015 ;
    END
  END W2
  PIN WB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.705 0.300 10.035 ;
        RECT 37.940 9.705 38.240 10.035 ;
    END
  END WB2
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 8.645 0.300 8.975 ;
        RECT 37.940 8.645 38.240 8.975 ;
    END
  END R2
  PIN RB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.025 0.300 12.355 ;
        RECT 37.940 12.025 38.240 12.355 ;
    END
  END RB2
  PIN W3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 14.185 0.300 14.515 ;
        RECT 37.940 14.185 38.240 14.515 ;
    END
  END W3
  PIN WB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.165 0.300 15.495 ;
        RECT 37.940 15.165 38.240 15.495 ;
    END
  END WB3
  PIN R3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 16.225 0.300 16.555 ;
        RECT 37.940 16.225 38.240 16.555 ;
    END
  END R3
  PIN RB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.845 0.300 13.175 ;
        RECT 37.940 12.845 38.240 13.175 ;
    END
  END RB3
  PIN W4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 19.085 0.300 19.415 ;
        RECT 37.940 19.085 38.240 19.415 ;
    END
  END W4
  PIN WB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.105 0.300 18.435 ;
        RECT 37.940 18.105 38.240 18.435 ;
    END
  END WB4
  PIN R4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 17.045 0.300 17.375 ;
        RECT 37.940 17.045 38.240 17.375 ;
    END
  END R4
  PIN RB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 20.425 0.300 20.755 ;
        RECT 37.940 20.425 38.240 20.755 ;
    END
  END RB4
  PIN W5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.585 0.300 22.915 ;
        RECT 37.940 22.585 38.240 22.915 ;
    END
  END W5
  PIN WB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 23.565 0.300 23.895 ;
        RECT 37.940 23.565 38.240 23.895 ;
    END
  END WB5
  PIN R5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 24.625 0.300 24.955 ;
        RECT 37.940 24.625 38.240 24.955 ;
    END
  END R5
  PIN RB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 21.245 0.300 21.575 ;
        RECT 37.940 21.245 38.240 21.575 ;
    END
  END RB5
  PIN W6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 27.485 0.300 27.815 ;
        RECT 37.940 27.485 38.240 27.815 ;
    END
  END W6
  PIN WB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 26.505 0.300 26.835 ;
        RECT 37.940 26.505 38.240 26.835 ;
    END
  END WB6
  PIN R6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 25.445 0.300 25.775 ;
        RECT 37.940 25.445 38.240 25.775 ;
    END
  END R6
  PIN RB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 28.825 0.300 29.155 ;
        RECT 37.940 28.825 38.240 29.155 ;
    END
  END RB6
  PIN W7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.985 0.300 31.315 ;
        RECT 37.940 30.985 38.240 31.315 ;
    END
  END W7
  PIN WB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 31.965 0.300 32.295 ;
        RECT 37.940 31.965 38.240 32.295 ;
    END
  END WB7
  PIN R7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 33.025 0.300 33.355 ;
        RECT 37.940 33.025 38.240 33.355 ;
    END
  END R7
  PIN RB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 29.645 0.300 29.975 ;
        RECT 37.940 29.645 38.240 29.975 ;
    END
  END RB7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.060 38.240 4.340 ;
        RECT 0.000 12.460 38.240 12.740 ;
        RECT 0.000 20.860 38.240 21.140 ;
        RECT 0.000 29.260 38.240 29.540 ;
      LAYER met2 ;
        RECT 4.640 0.000 4.920 33.600 ;
        RECT 14.200 0.000 14.480 33.600 ;
        RECT 23.760 0.000 24.040 33.600 ;
        RECT 33.320 0.000 33.600 33.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 38.240 0.140 ;
        RECT 0.000 8.260 38.240 8.540 ;
        RECT 0.000 16.660 38.240 16.940 ;
        RECT 0.000 25.060 38.240 25.340 ;
        RECT 0.000 33.460 38.240 33.600 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.140 33.600 ;
        RECT 9.420 0.000 9.700 33.600 ;
        RECT 18.980 0.000 19.260 33.600 ;
        RECT 28.540 0.000 28.820 33.600 ;
        RECT 38.100 0.000 38.240 33.600 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 38.240 33.600 ;
    LAYER met1 ;
      RECT 0.000 0.140 38.240 4.060 ;
      RECT 0.000 4.340 38.240 8.260 ;
      RECT 0.000 8.540 38.240 12.460 ;
      RECT 0.000 12.740 38.240 16.660 ;
      RECT 0.000 16.940 38.240 20.860 ;
      RECT 0.000 21.140 38.240 25.060 ;
      RECT 0.000 25.340 38.240 29.260 ;
      RECT 0.000 29.540 38.240 33.460 ;
    LAYER met2 ;
      RECT 0.140 0.000 0.465 0.300 ;
      RECT 0.605 0.000 1.055 0.300 ;
      RECT 0.140 33.300 0.465 33.600 ;
      RECT 0.605 33.300 1.055 33.600 ;
      RECT 0.140 0.300 1.195 33.300 ;
      RECT 1.195 0.000 4.640 33.600 ;
      RECT 4.920 0.000 8.365 0.300 ;
      RECT 8.505 0.000 8.955 0.300 ;
      RECT 4.920 33.300 8.365 33.600 ;
      RECT 8.505 33.300 8.955 33.600 ;
      RECT 4.920 0.300 9.095 33.300 ;
      RECT 9.095 0.000 9.420 33.600 ;
      RECT 9.700 0.000 10.025 0.300 ;
      RECT 10.165 0.000 10.615 0.300 ;
      RECT 9.700 33.300 10.025 33.600 ;
      RECT 10.165 33.300 10.615 33.600 ;
      RECT 9.700 0.300 10.755 33.300 ;
      RECT 10.755 0.000 14.200 33.600 ;
      RECT 14.480 0.000 17.925 0.300 ;
      RECT 18.065 0.000 18.515 0.300 ;
      RECT 14.480 33.300 17.925 33.600 ;
      RECT 18.065 33.300 18.515 33.600 ;
      RECT 14.480 0.300 18.655 33.300 ;
      RECT 18.655 0.000 18.980 33.600 ;
      RECT 19.260 0.000 19.585 0.300 ;
      RECT 19.725 0.000 20.175 0.300 ;
      RECT 19.260 33.300 19.585 33.600 ;
      RECT 19.725 33.300 20.175 33.600 ;
      RECT 19.260 0.300 20.315 33.300 ;
      RECT 20.315 0.000 23.760 33.600 ;
      RECT 24.040 0.000 27.485 0.300 ;
      RECT 27.625 0.000 28.075 0.300 ;
      RECT 24.040 33.300 27.485 33.600 ;
      RECT 27.625 33.300 28.075 33.600 ;
      RECT 24.040 0.300 28.215 33.300 ;
      RECT 28.215 0.000 28.540 33.600 ;
      RECT 28.820 0.000 29.145 0.300 ;
      RECT 29.285 0.000 29.735 0.300 ;
      RECT 28.820 33.300 29.145 33.600 ;
      RECT 29.285 33.300 29.735 33.600 ;
      RECT 28.820 0.300 29.875 33.300 ;
      RECT 29.875 0.000 33.320 33.600 ;
      RECT 33.600 0.000 37.045 0.300 ;
      RECT 37.185 0.000 37.635 0.300 ;
      RECT 33.600 33.300 37.045 33.600 ;
      RECT 37.185 33.300 37.635 33.600 ;
      RECT 33.600 0.300 37.775 33.300 ;
      RECT 37.775 0.000 38.100 33.600 ;
    LAYER met3 ;
      RECT 0.000 33.355 38.240 33.600 ;
      RECT 0.300 33.025 37.940 33.355 ;
      RECT 0.000 32.295 38.240 33.025 ;
      RECT 0.300 31.965 37.940 32.295 ;
      RECT 0.000 31.315 38.240 31.965 ;
      RECT 0.300 30.985 37.940 31.315 ;
      RECT 0.000 29.975 38.240 30.985 ;
      RECT 0.300 29.645 37.940 29.975 ;
      RECT 0.000 29.155 38.240 29.645 ;
      RECT 0.300 28.825 37.940 29.155 ;
      RECT 0.000 27.815 38.240 28.825 ;
      RECT 0.300 27.485 37.940 27.815 ;
      RECT 0.000 26.835 38.240 27.485 ;
      RECT 0.300 26.505 37.940 26.835 ;
      RECT 0.000 25.775 38.240 26.505 ;
      RECT 0.300 25.445 37.940 25.775 ;
      RECT 0.000 24.955 38.240 25.445 ;
      RECT 0.300 24.625 37.940 24.955 ;
      RECT 0.000 23.895 38.240 24.625 ;
      RECT 0.300 23.565 37.940 23.895 ;
      RECT 0.000 22.915 38.240 23.565 ;
      RECT 0.300 22.585 37.940 22.915 ;
      RECT 0.000 21.575 38.240 22.585 ;
      RECT 0.300 21.245 37.940 21.575 ;
      RECT 0.000 20.755 38.240 21.245 ;
      RECT 0.300 20.425 37.940 20.755 ;
      RECT 0.000 19.415 38.240 20.425 ;
      RECT 0.300 19.085 37.940 19.415 ;
      RECT 0.000 18.435 38.240 19.085 ;
      RECT 0.300 18.105 37.940 18.435 ;
      RECT 0.000 17.375 38.240 18.105 ;
      RECT 0.300 17.045 37.940 17.375 ;
      RECT 0.000 16.555 38.240 17.045 ;
      RECT 0.300 16.225 37.940 16.555 ;
      RECT 0.000 15.495 38.240 16.225 ;
      RECT 0.300 15.165 37.940 15.495 ;
      RECT 0.000 14.515 38.240 15.165 ;
      RECT 0.300 14.185 37.940 14.515 ;
      RECT 0.000 13.175 38.240 14.185 ;
      RECT 0.300 12.845 37.940 13.175 ;
      RECT 0.000 12.355 38.240 12.845 ;
      RECT 0.300 12.025 37.940 12.355 ;
      RECT 0.000 11.015 38.240 12.025 ;
      RECT 0.300 10.685 37.940 11.015 ;
      RECT 0.000 10.035 38.240 10.685 ;
      RECT 0.300 9.705 37.940 10.035 ;
      RECT 0.000 8.975 38.240 9.705 ;
      RECT 0.300 8.645 37.940 8.975 ;
      RECT 0.000 8.155 38.240 8.645 ;
      RECT 0.300 7.825 37.940 8.155 ;
      RECT 0.000 7.095 38.240 7.825 ;
      RECT 0.300 6.765 37.940 7.095 ;
      RECT 0.000 6.115 38.240 6.765 ;
      RECT 0.300 5.785 37.940 6.115 ;
      RECT 0.000 4.775 38.240 5.785 ;
      RECT 0.300 4.445 37.940 4.775 ;
      RECT 0.000 3.955 38.240 4.445 ;
      RECT 0.300 3.625 37.940 3.955 ;
      RECT 0.000 2.615 38.240 3.625 ;
      RECT 0.300 2.285 37.940 2.615 ;
      RECT 0.000 1.635 38.240 2.285 ;
      RECT 0.300 1.305 37.940 1.635 ;
      RECT 0.000 0.575 38.240 1.305 ;
      RECT 0.300 0.245 37.940 0.575 ;
      RECT 0.000 0.000 38.240 0.245 ;
  END
END sram10t_8x8

END LIBRARY
