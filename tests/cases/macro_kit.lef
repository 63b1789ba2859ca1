MACRO sky130_fd_sc_hd__inv_1
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__conb_1
  PIN HI
    DIRECTION OUTPUT ;
  END HI
  PIN LO
    DIRECTION OUTPUT ;
  END LO
END sky130_fd_sc_hd__conb_1
MACRO sky130_fd_sc_hd__diode_2
  PIN DIODE
    DIRECTION INPUT ;
  END DIODE
END sky130_fd_sc_hd__diode_2
MACRO sky130_fd_sc_hd__fill_1
END sky130_fd_sc_hd__fill_1
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
END sky130_fd_sc_hd__tapvpwrvgnd_1
