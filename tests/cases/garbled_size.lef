VERSION 5.7 ;
MACRO tiny_ff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY ;
  SITE unithd ;
END tiny_ff
END LIBRARY
