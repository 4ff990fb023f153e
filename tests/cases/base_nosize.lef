VERSION 5.7 ;
MACRO base_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END base_nosize
MACRO base_sized
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END base_sized
END LIBRARY
