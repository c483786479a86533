namespace eval maktee::measure {}
