# A macro with pins and no SIZE
MACRO ha_inv_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END ha_inv_1
END LIBRARY
