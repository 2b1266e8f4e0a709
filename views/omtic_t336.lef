VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE t336_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END t336_site
MACRO buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_2 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.325 1.88 1.615 ;
        RECT 1.72 0.4 1.88 1.325 ;
        RECT 1.72 1.615 1.88 2.8 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.88 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 1.21 2.2 1.37 3.18 ;
        RECT 2.23 2.2 2.39 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.88 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 1.21 0.18 1.37 1 ;
        RECT 2.23 0.18 2.39 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.46 0.86 1.39 ;
      RECT 0.7 1.39 1.165 1.55 ;
      RECT 0.7 1.55 0.86 2.96 ;
  END
END buf_2

MACRO buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_4 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.325 1.88 1.39 ;
        RECT 1.575 1.39 2.9 1.55 ;
        RECT 1.575 1.55 1.88 1.615 ;
        RECT 1.72 0.4 1.88 1.325 ;
        RECT 1.72 1.615 1.88 2.8 ;
        RECT 2.74 0.4 2.9 1.39 ;
        RECT 2.74 1.55 2.9 2.8 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 3.84 3.54 ;
        RECT 0.19 2.2 0.35 3.18 ;
        RECT 1.21 2.2 1.37 3.18 ;
        RECT 2.23 2.2 2.39 3.18 ;
        RECT 3.25 2.2 3.41 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 3.84 0.18 ;
        RECT 0.19 0.18 0.35 1 ;
        RECT 1.21 0.18 1.37 1 ;
        RECT 2.23 0.18 2.39 1 ;
        RECT 3.25 0.18 3.41 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.4 0.86 1.39 ;
      RECT 0.7 1.39 1.165 1.55 ;
      RECT 0.7 1.55 0.86 2.8 ;
  END
END buf_4

MACRO clkbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_1 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.325 1.88 1.615 ;
        RECT 1.72 0.51 1.88 1.325 ;
        RECT 1.72 1.615 1.88 2.89 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.4 3.54 ;
        RECT 0.19 2.29 0.35 3.18 ;
        RECT 1.21 1.95 1.37 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.4 0.18 ;
        RECT 0.19 0.18 0.35 0.69 ;
        RECT 1.21 0.18 1.37 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.43 0.86 1.39 ;
      RECT 0.7 1.39 1.165 1.55 ;
      RECT 0.7 1.55 0.86 2.89 ;
  END
END clkbuf_1

MACRO clkbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_2 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.325 1.88 1.615 ;
        RECT 1.72 0.51 1.88 1.325 ;
        RECT 1.72 1.615 1.88 2.89 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.88 3.54 ;
        RECT 0.19 2.29 0.35 3.18 ;
        RECT 1.21 1.95 1.37 3.18 ;
        RECT 2.23 1.95 2.39 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.88 0.18 ;
        RECT 0.19 0.18 0.35 0.69 ;
        RECT 1.21 0.18 1.37 0.77 ;
        RECT 2.23 0.18 2.39 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.43 0.86 1.39 ;
      RECT 0.7 1.39 1.165 1.55 ;
      RECT 0.7 1.55 0.86 2.89 ;
  END
END clkbuf_2

MACRO clkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_4 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.325 1.88 1.39 ;
        RECT 1.575 1.39 2.9 1.55 ;
        RECT 1.575 1.55 1.88 1.615 ;
        RECT 1.72 0.51 1.88 1.325 ;
        RECT 1.72 1.615 1.88 2.89 ;
        RECT 2.74 0.51 2.9 1.39 ;
        RECT 2.74 1.55 2.9 2.89 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 3.84 3.54 ;
        RECT 0.19 1.95 0.35 3.18 ;
        RECT 1.21 1.95 1.37 3.18 ;
        RECT 2.23 1.95 2.39 3.18 ;
        RECT 3.25 1.95 3.41 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 3.84 0.18 ;
        RECT 0.19 0.18 0.35 0.77 ;
        RECT 1.21 0.18 1.37 0.77 ;
        RECT 2.23 0.18 2.39 0.77 ;
        RECT 3.25 0.18 3.41 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.51 0.86 1.39 ;
      RECT 0.7 1.39 1.165 1.55 ;
      RECT 0.7 1.55 0.86 2.89 ;
  END
END clkbuf_4

MACRO clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_8 0 0 ;
  SIZE 6.24 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.325 2.39 1.39 ;
        RECT 2.055 1.39 5.45 1.55 ;
        RECT 2.055 1.55 2.39 1.615 ;
        RECT 2.23 0.51 2.39 1.325 ;
        RECT 2.23 1.615 2.39 2.89 ;
        RECT 3.25 0.51 3.41 1.39 ;
        RECT 3.25 1.55 3.41 2.89 ;
        RECT 4.27 0.51 4.43 1.39 ;
        RECT 4.27 1.55 4.43 2.89 ;
        RECT 5.29 0.51 5.45 1.39 ;
        RECT 5.29 1.55 5.45 2.89 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 6.24 3.54 ;
        RECT 0.19 1.95 0.35 3.18 ;
        RECT 1.21 1.95 1.37 3.18 ;
        RECT 1.72 1.95 1.88 3.18 ;
        RECT 2.74 1.95 2.9 3.18 ;
        RECT 3.76 1.95 3.92 3.18 ;
        RECT 4.78 1.95 4.94 3.18 ;
        RECT 5.8 1.95 5.96 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 6.24 0.18 ;
        RECT 0.19 0.18 0.35 0.77 ;
        RECT 1.21 0.18 1.37 0.77 ;
        RECT 1.72 0.18 1.88 0.77 ;
        RECT 2.74 0.18 2.9 0.77 ;
        RECT 3.76 0.18 3.92 0.77 ;
        RECT 4.78 0.18 4.94 0.77 ;
        RECT 5.8 0.18 5.96 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.51 0.86 1.39 ;
      RECT 0.7 1.39 1.675 1.55 ;
      RECT 0.7 1.55 0.86 2.89 ;
  END
END clkbuf_8

MACRO dom_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and2_1 0 0 ;
  SIZE 4.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.89 1.51 1.195 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 1.745 1.305 2.085 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.905 0.605 0.97 ;
        RECT 0.135 0.97 0.655 1.13 ;
        RECT 0.135 1.13 0.605 1.195 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.57 1.82 2.73 1.87 ;
        RECT 2.57 1.87 3.93 2.03 ;
        RECT 2.57 2.03 2.73 2.08 ;
        RECT 3.77 0.46 3.93 1.325 ;
        RECT 3.77 1.325 4.185 1.615 ;
        RECT 3.77 1.615 3.93 1.87 ;
        RECT 3.77 2.03 3.93 2.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.32 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 3.26 2.36 3.42 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.32 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 3.26 0.18 3.42 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 1.39 3.56 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
      RECT 1.72 0.37 1.88 1.39 ;
      RECT 2.23 1.55 2.39 2.99 ;
      RECT 3.4 1.34 3.56 1.39 ;
      RECT 3.4 1.55 3.56 1.6 ;
  END
END dom_and2_1

MACRO dom_and3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and3_1 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.89 2.02 1.195 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.745 1.625 2.035 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 0.89 1.305 1.195 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.905 0.605 0.97 ;
        RECT 0.135 0.97 0.655 1.13 ;
        RECT 0.135 1.13 0.605 1.195 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 1.82 3.24 1.87 ;
        RECT 3.08 1.87 4.44 2.03 ;
        RECT 3.08 2.03 3.24 2.08 ;
        RECT 4.28 0.46 4.44 1.325 ;
        RECT 4.28 1.325 4.665 1.615 ;
        RECT 4.28 1.615 4.44 1.87 ;
        RECT 4.28 2.03 4.44 2.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.8 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 3.77 2.36 3.93 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.8 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 3.77 0.18 3.93 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 1.39 4.07 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
      RECT 2.23 0.37 2.39 1.39 ;
      RECT 2.74 1.55 2.9 2.99 ;
      RECT 3.91 1.34 4.07 1.39 ;
      RECT 3.91 1.55 4.07 1.6 ;
  END
END dom_and3_1

MACRO dom_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_buf_1 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 1.745 1.305 2.085 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.905 0.605 0.97 ;
        RECT 0.135 0.97 0.655 1.13 ;
        RECT 0.135 1.13 0.605 1.195 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.06 1.82 2.22 1.87 ;
        RECT 2.06 1.87 3.42 2.03 ;
        RECT 2.06 2.03 2.22 2.08 ;
        RECT 3.26 0.46 3.42 1.325 ;
        RECT 3.26 1.325 3.705 1.615 ;
        RECT 3.26 1.615 3.42 1.87 ;
        RECT 3.26 2.03 3.42 2.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 3.84 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 2.75 2.36 2.91 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 3.84 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 2.75 0.18 2.91 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 1.39 3.05 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
      RECT 1.21 0.37 1.37 1.39 ;
      RECT 1.72 1.55 1.88 2.99 ;
      RECT 2.89 1.34 3.05 1.39 ;
      RECT 2.89 1.55 3.05 1.6 ;
  END
END dom_buf_1

MACRO dom_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_mux2_1 0 0 ;
  SIZE 7.2 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 0.89 1.85 1.195 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 0.89 4.06 1.195 ;
    END
  END A1
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.91 0.905 3.225 1.195 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 0.905 0.845 0.945 ;
        RECT 0.53 0.945 0.865 1.155 ;
        RECT 0.53 1.155 0.845 1.195 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.12 1.82 5.28 1.87 ;
        RECT 5.12 1.87 6.48 2.03 ;
        RECT 5.12 2.03 5.28 2.08 ;
        RECT 6.32 0.46 6.48 1.325 ;
        RECT 6.32 1.325 6.585 1.615 ;
        RECT 6.32 1.615 6.48 1.87 ;
        RECT 6.32 2.03 6.48 2.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 7.2 3.54 ;
        RECT 0.7 2.36 0.86 3.18 ;
        RECT 2.74 2.36 2.9 3.18 ;
        RECT 5.81 2.36 5.97 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 7.2 0.18 ;
        RECT 0.7 0.18 0.86 0.72 ;
        RECT 2.74 0.18 2.9 0.72 ;
        RECT 5.81 0.18 5.97 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.46 0.35 1.81 ;
      RECT 0.19 1.81 2.135 1.97 ;
      RECT 0.19 1.97 0.35 2.96 ;
      RECT 1.21 0.37 1.37 1.39 ;
      RECT 1.21 1.39 6.11 1.55 ;
      RECT 1.975 1.76 2.135 1.81 ;
      RECT 1.975 1.97 2.135 2.02 ;
      RECT 3.25 1.55 3.41 2.99 ;
      RECT 3.59 1.76 3.75 1.785 ;
      RECT 3.59 1.785 3.985 1.995 ;
      RECT 3.59 1.995 3.75 2.02 ;
      RECT 4.27 0.37 4.43 1.39 ;
      RECT 4.78 1.55 4.94 2.99 ;
      RECT 5.95 1.34 6.11 1.39 ;
      RECT 5.95 1.55 6.11 1.6 ;
    LAYER Via1 ;
      RECT 0.625 0.955 0.815 1.145 ;
      RECT 3.745 1.795 3.935 1.985 ;
    LAYER Metal2 ;
      RECT 0.575 0.95 0.865 1.15 ;
      RECT 0.62 1.15 0.82 1.79 ;
      RECT 0.62 1.79 3.985 1.99 ;
  END
END dom_mux2_1

MACRO dom_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or2_1 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 0.885 0.825 1.195 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.89 2.02 1.195 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 1.745 1.305 2.085 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 1.82 3.24 1.87 ;
        RECT 3.08 1.87 4.44 2.03 ;
        RECT 3.08 2.03 3.24 2.08 ;
        RECT 4.28 0.46 4.44 1.325 ;
        RECT 4.28 1.325 4.665 1.615 ;
        RECT 4.28 1.615 4.44 1.87 ;
        RECT 4.28 2.03 4.44 2.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.8 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
        RECT 3.77 2.36 3.93 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.8 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
        RECT 3.77 0.18 3.93 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.37 0.35 1.39 ;
      RECT 0.19 1.39 4.07 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
      RECT 2.23 0.37 2.39 1.39 ;
      RECT 2.74 1.55 2.9 2.99 ;
      RECT 3.91 1.34 4.07 1.39 ;
      RECT 3.91 1.55 4.07 1.6 ;
  END
END dom_or2_1

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.325 0.86 1.615 ;
        RECT 0.7 0.4 0.86 1.325 ;
        RECT 0.7 1.615 0.86 2.8 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.44 3.54 ;
        RECT 0.19 2.2 0.35 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.44 0.18 ;
        RECT 0.19 0.18 0.35 1 ;
    END
  END VSS
END inv_1

MACRO inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_2 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.325 0.86 1.615 ;
        RECT 0.7 0.4 0.86 1.325 ;
        RECT 0.7 1.615 0.86 2.8 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.92 3.54 ;
        RECT 0.19 2.2 0.35 3.18 ;
        RECT 1.21 2.2 1.37 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.92 0.18 ;
        RECT 0.19 0.18 0.35 1 ;
        RECT 1.21 0.18 1.37 1 ;
    END
  END VSS
END inv_2

MACRO inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_4 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.295 0.37 1.645 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.325 0.86 1.39 ;
        RECT 0.615 1.39 1.88 1.55 ;
        RECT 0.615 1.55 0.86 1.615 ;
        RECT 0.7 0.4 0.86 1.325 ;
        RECT 0.7 1.615 0.86 2.8 ;
        RECT 1.72 0.4 1.88 1.39 ;
        RECT 1.72 1.55 1.88 2.8 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.88 3.54 ;
        RECT 0.19 2.2 0.35 3.18 ;
        RECT 1.21 2.2 1.37 3.18 ;
        RECT 2.23 2.2 2.39 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.88 0.18 ;
        RECT 0.19 0.18 0.35 1 ;
        RECT 1.21 0.18 1.37 1 ;
        RECT 2.23 0.18 2.39 1 ;
    END
  END VSS
END inv_4

MACRO decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN decap_4 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.92 3.54 ;
        RECT 0.19 2.23 0.35 3.18 ;
        RECT 0.53 1.12 0.79 1.28 ;
        RECT 0.58 1.28 0.74 3.18 ;
        RECT 1.57 2.23 1.73 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.92 0.18 ;
        RECT 0.19 0.18 0.35 0.81 ;
        RECT 1.13 1.78 1.39 1.94 ;
        RECT 1.18 0.18 1.34 1.78 ;
        RECT 1.57 0.18 1.73 0.81 ;
    END
  END VSS
END decap_4

MACRO fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_1 0 0 ;
  SIZE 0.48 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 0.48 3.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 0.48 0.18 ;
    END
  END VSS
END fill_1

MACRO fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_2 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 0.96 3.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 0.96 0.18 ;
    END
  END VSS
END fill_2

MACRO fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_4 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.92 3.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.92 0.18 ;
    END
  END VSS
END fill_4

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 0.96 3.54 ;
        RECT 0.4 2.815 0.56 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 0.96 0.18 ;
        RECT 0.4 0.18 0.56 0.625 ;
    END
  END VSS
END tap

MACRO tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.585 0.86 2.875 ;
        RECT 0.7 2.36 0.86 2.585 ;
        RECT 0.7 2.875 0.86 2.96 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.44 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.44 0.18 ;
        RECT 0.19 0.18 0.35 0.69 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.39 0.86 1.55 ;
      RECT 0.7 0.37 0.86 1.39 ;
  END
END tiehi

MACRO tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.415 0.86 0.79 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 1.44 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.44 0.18 ;
        RECT 0.19 0.18 0.35 0.69 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.39 0.86 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
  END
END tielo

MACRO tspc_dffn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dffn_1 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.54 0.69 1.59 ;
        RECT 0.53 1.59 1.675 1.75 ;
        RECT 0.53 1.75 0.69 1.8 ;
        RECT 1.095 1.325 1.305 1.59 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.485 0.825 0.775 ;
        RECT 0.64 0.775 0.8 0.96 ;
        RECT 0.64 0.96 1.165 1.12 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.27 0.46 4.43 1.325 ;
        RECT 4.27 1.325 4.665 1.615 ;
        RECT 4.27 1.615 4.43 2.96 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.8 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
        RECT 3.76 2.36 3.92 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.8 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
        RECT 3.76 0.18 3.92 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.37 0.35 2.01 ;
      RECT 0.19 2.01 2.05 2.17 ;
      RECT 0.7 2.17 0.86 2.99 ;
      RECT 1.72 0.37 1.88 1.17 ;
      RECT 1.72 1.17 2.695 1.33 ;
      RECT 1.89 1.99 2.05 2.01 ;
      RECT 1.89 2.17 2.05 2.25 ;
      RECT 2.23 1.33 2.39 2.99 ;
      RECT 2.74 1.97 4.06 2.13 ;
      RECT 2.74 2.13 2.9 2.99 ;
      RECT 3.25 0.37 3.41 1.97 ;
      RECT 3.9 1.92 4.06 1.97 ;
      RECT 3.9 2.13 4.06 2.18 ;
  END
END tspc_dffn_1

MACRO tspc_dffp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dffp_1 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.34 0.69 1.39 ;
        RECT 0.53 1.39 1.785 1.55 ;
        RECT 0.53 1.55 0.69 1.6 ;
        RECT 1.545 1.325 1.785 1.39 ;
        RECT 1.545 1.55 1.785 1.615 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.165 1.165 2.18 ;
        RECT 0.615 2.18 0.825 2.455 ;
        RECT 0.64 2.02 1.165 2.165 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.27 0.46 4.43 1.325 ;
        RECT 4.27 1.325 4.665 1.615 ;
        RECT 4.27 1.615 4.43 2.96 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.8 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
        RECT 3.76 2.36 3.92 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.8 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
        RECT 3.76 0.18 3.92 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.97 2.05 1.13 ;
      RECT 0.19 1.13 0.35 2.99 ;
      RECT 0.7 0.37 0.86 0.97 ;
      RECT 1.72 1.81 2.695 1.97 ;
      RECT 1.72 1.97 1.88 2.99 ;
      RECT 1.89 0.89 2.05 0.97 ;
      RECT 1.89 1.13 2.05 1.15 ;
      RECT 2.23 0.37 2.39 1.81 ;
      RECT 2.74 0.37 2.9 0.97 ;
      RECT 2.74 0.97 4.06 1.13 ;
      RECT 3.25 1.13 3.41 2.99 ;
      RECT 3.9 0.92 4.06 0.97 ;
      RECT 3.9 1.13 4.06 1.18 ;
  END
END tspc_dffp_1

MACRO tspc_dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dffr_1 0 0 ;
  SIZE 5.76 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.34 0.69 1.39 ;
        RECT 0.53 1.39 1.785 1.55 ;
        RECT 0.53 1.55 0.69 1.6 ;
        RECT 1.545 1.325 1.785 1.39 ;
        RECT 1.545 1.55 1.785 1.615 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.165 1.165 2.18 ;
        RECT 0.615 2.18 0.825 2.455 ;
        RECT 0.64 2.02 1.165 2.165 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.29 0.46 5.45 1.325 ;
        RECT 5.29 1.325 5.625 1.615 ;
        RECT 5.29 1.615 5.45 2.96 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.9 1.31 4.185 1.63 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 5.76 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
        RECT 3.76 2.36 3.92 3.18 ;
        RECT 4.78 2.36 4.94 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 5.76 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
        RECT 4.27 0.18 4.43 0.72 ;
        RECT 4.78 0.18 4.94 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.97 2.05 1.13 ;
      RECT 0.19 1.13 0.35 2.99 ;
      RECT 0.7 0.37 0.86 0.97 ;
      RECT 1.72 1.81 2.44 1.97 ;
      RECT 1.72 1.97 1.88 2.99 ;
      RECT 1.89 0.89 2.05 0.97 ;
      RECT 1.89 1.13 2.05 1.15 ;
      RECT 2.23 0.37 2.39 1.81 ;
      RECT 2.74 0.37 2.9 1.81 ;
      RECT 2.74 1.81 5.08 1.97 ;
      RECT 3.25 1.97 3.41 2.99 ;
      RECT 4.27 1.97 4.43 2.99 ;
      RECT 4.92 1.76 5.08 1.81 ;
      RECT 4.92 1.97 5.08 2.02 ;
  END
END tspc_dffr_1

MACRO tspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_div2_1 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.34 0.69 1.39 ;
        RECT 0.53 1.39 1.785 1.55 ;
        RECT 0.53 1.55 0.69 1.6 ;
        RECT 1.545 1.325 1.785 1.39 ;
        RECT 1.545 1.55 1.785 1.615 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.27 0.46 4.43 1.325 ;
        RECT 4.27 1.325 4.665 1.615 ;
        RECT 4.27 1.615 4.43 2.96 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 4.8 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
        RECT 3.76 2.36 3.92 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 4.8 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
        RECT 3.76 0.18 3.92 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.97 2.05 1.13 ;
      RECT 0.19 1.13 0.35 2.99 ;
      RECT 0.575 1.995 0.865 2.02 ;
      RECT 0.575 2.02 1.165 2.18 ;
      RECT 0.575 2.18 0.865 2.205 ;
      RECT 0.7 0.37 0.86 0.97 ;
      RECT 1.72 1.81 2.695 1.97 ;
      RECT 1.72 1.97 1.88 2.99 ;
      RECT 1.89 0.89 2.05 0.97 ;
      RECT 1.89 1.13 2.05 1.15 ;
      RECT 2.23 0.37 2.39 1.81 ;
      RECT 2.74 0.37 2.9 0.97 ;
      RECT 2.74 0.97 4.06 1.13 ;
      RECT 3.185 1.995 3.475 2.205 ;
      RECT 3.25 1.13 3.41 1.995 ;
      RECT 3.25 2.205 3.41 2.99 ;
      RECT 3.9 0.92 4.06 0.97 ;
      RECT 3.9 1.13 4.06 1.18 ;
    LAYER Via1 ;
      RECT 0.625 2.005 0.815 2.195 ;
      RECT 3.235 2.005 3.425 2.195 ;
    LAYER Metal2 ;
      RECT 0.575 2 3.475 2.2 ;
  END
END tspc_div2_1

MACRO tspc_nlatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_nlatch_1 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 0.89 0.69 0.905 ;
        RECT 0.53 0.905 0.825 0.97 ;
        RECT 0.53 0.97 2.02 1.13 ;
        RECT 0.53 1.13 0.825 1.15 ;
        RECT 0.615 1.15 0.825 1.195 ;
        RECT 1.86 0.89 2.02 0.97 ;
        RECT 1.86 1.13 2.02 1.15 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 1.745 1.305 2.085 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 1.81 2.39 1.97 ;
        RECT 1.72 1.97 1.88 2.99 ;
        RECT 2.23 0.37 2.39 1.325 ;
        RECT 2.23 1.325 2.745 1.615 ;
        RECT 2.23 1.615 2.39 1.81 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.88 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.88 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.37 0.35 1.39 ;
      RECT 0.19 1.39 1.67 1.55 ;
      RECT 0.7 1.55 0.86 2.99 ;
  END
END tspc_nlatch_1

MACRO tspc_nlatch_pc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_nlatch_pc_1 0 0 ;
  SIZE 3.36 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.39 0.825 1.55 ;
        RECT 0.525 1.325 0.825 1.39 ;
        RECT 0.525 1.55 0.825 1.615 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.905 0.345 0.97 ;
        RECT 0.135 0.97 1.03 1.13 ;
        RECT 0.135 1.13 0.345 1.195 ;
        RECT 0.87 0.89 1.03 0.97 ;
        RECT 0.87 1.13 1.03 1.15 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 0.37 1.88 0.97 ;
        RECT 1.72 0.97 2.745 1.13 ;
        RECT 2.23 1.13 2.745 1.195 ;
        RECT 2.23 1.195 2.39 2.99 ;
        RECT 2.31 0.905 2.745 0.97 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 3.36 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 2.74 2.36 2.9 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 3.36 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 2.74 0.18 2.9 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 1.81 1.675 1.97 ;
      RECT 0.7 1.97 0.86 2.99 ;
      RECT 1.21 0.37 1.37 1.81 ;
  END
END tspc_nlatch_pc_1

MACRO tspc_platch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_platch_1 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.99 0.69 2.01 ;
        RECT 0.53 2.01 2.02 2.17 ;
        RECT 0.53 2.17 0.825 2.25 ;
        RECT 0.615 2.25 0.825 2.455 ;
        RECT 1.86 1.99 2.02 2.01 ;
        RECT 1.86 2.17 2.02 2.25 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 0.905 1.305 1.365 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 0.37 1.88 1.17 ;
        RECT 1.72 1.17 2.39 1.325 ;
        RECT 1.72 1.325 2.745 1.33 ;
        RECT 2.23 1.33 2.745 1.615 ;
        RECT 2.23 1.615 2.39 2.99 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 2.88 3.54 ;
        RECT 1.21 2.36 1.37 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 2.88 0.18 ;
        RECT 1.21 0.18 1.37 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 1.59 1.67 1.75 ;
      RECT 0.19 1.75 0.35 2.99 ;
      RECT 0.7 0.37 0.86 1.59 ;
  END
END tspc_platch_1

MACRO tspc_platch_pc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_platch_pc_1 0 0 ;
  SIZE 3.36 BY 3.36 ;
  SYMMETRY X Y ;
  SITE t336_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.905 0.345 1.195 ;
        RECT 0.16 1.195 0.32 1.59 ;
        RECT 0.16 1.59 0.655 1.75 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.165 1.03 2.25 ;
        RECT 0.615 2.25 0.825 2.455 ;
        RECT 0.64 2.01 1.03 2.165 ;
        RECT 0.87 1.99 1.03 2.01 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 1.97 2.745 2.035 ;
        RECT 1.72 2.035 2.39 2.13 ;
        RECT 1.72 2.13 1.88 2.99 ;
        RECT 2.23 0.37 2.39 1.745 ;
        RECT 2.23 1.745 2.745 1.97 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.18 3.36 3.54 ;
        RECT 0.19 2.36 0.35 3.18 ;
        RECT 2.74 2.36 2.9 3.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 3.36 0.18 ;
        RECT 0.19 0.18 0.35 0.72 ;
        RECT 2.74 0.18 2.9 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.37 0.86 1.17 ;
      RECT 0.7 1.17 1.675 1.33 ;
      RECT 1.21 1.33 1.37 2.99 ;
  END
END tspc_platch_pc_1

END LIBRARY
