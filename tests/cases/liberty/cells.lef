# Abstracts of the characteriser's test cells, written by hand
VERSION 5.7 ;
MACRO zo_switch_1
  CLASS CORE ;
  FOREIGN zo_switch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END zo_switch_1
MACRO zo_stuck_1
  CLASS CORE ;
  FOREIGN zo_stuck_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SITE unithd ;
END zo_stuck_1
END LIBRARY
