VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wide_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END wide_1

MACRO wide_1_tap
  CLASS CORE ;
  SIZE 0.480 BY 3.780 ;
END wide_1_tap

MACRO two_sizes
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  SIZE 2.400 BY 3.780 ;
END two_sizes

MACRO no_size
  CLASS CORE ;
  SITE CoreSite ;
END no_size

MACRO word_size
  CLASS CORE ;
  SIZE 1.920 BY wide ;
END word_size

MACRO zero_size
  CLASS CORE ;
  SIZE 0 BY 3.780 ;
END zero_size

MACRO no_by
  CLASS CORE ;
  SIZE 1.920 3.780 ;
END no_by

MACRO twice
  SIZE 0.960 BY 3.780 ;
END twice

MACRO twice
  SIZE 0.960 BY 3.780 ;
END twice

MACRO no_end
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;

END LIBRARY
