VERSION 5.7 ;
MACRO first_1
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
  SITE unithd ;
END first_1
MACRO second_1
  CLASS CORE ;
  FOREIGN second_1 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END second_1
MACRO third_1
  CLASS CORE ;
  SIZE 1.380 BY 2.72O ;
END third_1
END LIBRARY
