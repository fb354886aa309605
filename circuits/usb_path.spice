* usb_path: upper-sideband filter, comparator, test mux and trimmed delay (the drawn core)
.subckt usb_path INP INN VCM IBU IBD TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IOS VDD VSS
xhp INP INN HPP HPN VCM VSS highpass
xcmp HPP HPN USB IBU VDD VSS comparator
xdly USB TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IBD IOS VDD VSS delay_line
.ends usb_path
