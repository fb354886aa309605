* usb_path level with the comparator's hold and reference ports, for the offset copy tests
.subckt usb_path INP INN VCM IBU IBD TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IOS VDD VSS
xhp INP INN HPP HPN VCM VSS highpass
xcmp HPP HPN USB IBU VDD VSS HOLDU REFU comparator
xdly USB TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IBD IOS VDD VSS delay_line
.ends usb_path
