# stand-in LEF: only its SIZE is read
MACRO rstsync_ad
  CLASS CORE ;
  SIZE 9.600 BY 3.780 ;
END rstsync_ad
