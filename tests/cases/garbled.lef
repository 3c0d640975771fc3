# sg13g2_mux2_1 has a SIZE without BY
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_mux2_1
  CLASS CORE ;
  SIZE 4.8 3.78 ;
  SITE CoreSite ;
END sg13g2_mux2_1

MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_dfrbp_1

END LIBRARY
