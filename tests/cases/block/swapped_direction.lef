# ha_inv_1 with the directions of A and Y exchanged
MACRO ha_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION OUTPUT ;
  END A
  PIN Y
    DIRECTION INPUT ;
  END Y
END ha_inv_1
END LIBRARY
