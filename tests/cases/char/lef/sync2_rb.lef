# stand-in LEF: only its SIZE is read
MACRO sync2_rb
  CLASS CORE ;
  SIZE 10.080 BY 3.780 ;
END sync2_rb
