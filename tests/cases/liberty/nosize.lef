# zo_switch_1 abstract without its size
VERSION 5.7 ;
MACRO zo_switch_1
  CLASS CORE ;
  FOREIGN zo_switch_1 ;
  SITE unithd ;
END zo_switch_1
END LIBRARY
