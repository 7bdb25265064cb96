# stand-in LEF whose SIZE is no number
MACRO sync2_rb
  CLASS CORE ;
  SIZE ten BY 3.780 ;
END sync2_rb
