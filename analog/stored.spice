* Layer with its weight storage: register file, DAC, write buffer and one storage cell a synapse
.include layer.spice
.include wdac.spice
.include wbuf.spice
.include wcell.spice
.include ../build/wctl/wctl.spice

.subckt stored VDD VSS VDDL VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 CLK PD RST WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 READY SUMA ACTPA ACTNA SUMB ACTPB ACTNB

* two columns, weights from the cells
XLAY VDD VSS VDDL VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 VW8 VW9 VW10 VW11 VW12 VW13 VW14 VW15 CLK PD RDYS SUMA ACTPA ACTNA SUMB ACTPB ACTNB EN ENB NB PB RUN layer

* weight logic on the logic rail; the refresh may run once the clamp opens
XCTL CLK PD RST RUN RDYS WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 READY DL6 DL5 DL4 DL3 DL2 DL1 DL0 DLB6 DLB5 DLB4 DLB3 DLB2 DLB1 DLB0 WSL15 WSL14 WSL13 WSL12 WSL11 WSL10 WSL9 WSL8 WSL7 WSL6 WSL5 WSL4 WSL3 WSL2 WSL1 WSL0 WSLB15 WSLB14 WSLB13 WSLB12 WSLB11 WSLB10 WSLB9 WSLB8 WSLB7 WSLB6 WSLB5 WSLB4 WSLB3 WSLB2 WSLB1 WSLB0 VDDL VSS wctl

* code bits to 3.3 V
XLD0 DL0 DLB0 D0 DB0 VDD VSS lshift
XLD1 DL1 DLB1 D1 DB1 VDD VSS lshift
XLD2 DL2 DLB2 D2 DB2 VDD VSS lshift
XLD3 DL3 DLB3 D3 DB3 VDD VSS lshift
XLD4 DL4 DLB4 D4 DB4 VDD VSS lshift
XLD5 DL5 DLB5 D5 DB5 VDD VSS lshift
XLD6 DL6 DLB6 D6 DB6 VDD VSS lshift

* write strobes to 3.3 V; each cell makes its own complement, so OUTB is left unloaded
XLS0 WSL0 WSLB0 WS0 WSX0 VDD VSS lshift
XLS1 WSL1 WSLB1 WS1 WSX1 VDD VSS lshift
XLS2 WSL2 WSLB2 WS2 WSX2 VDD VSS lshift
XLS3 WSL3 WSLB3 WS3 WSX3 VDD VSS lshift
XLS4 WSL4 WSLB4 WS4 WSX4 VDD VSS lshift
XLS5 WSL5 WSLB5 WS5 WSX5 VDD VSS lshift
XLS6 WSL6 WSLB6 WS6 WSX6 VDD VSS lshift
XLS7 WSL7 WSLB7 WS7 WSX7 VDD VSS lshift
XLS8 WSL8 WSLB8 WS8 WSX8 VDD VSS lshift
XLS9 WSL9 WSLB9 WS9 WSX9 VDD VSS lshift
XLS10 WSL10 WSLB10 WS10 WSX10 VDD VSS lshift
XLS11 WSL11 WSLB11 WS11 WSX11 VDD VSS lshift
XLS12 WSL12 WSLB12 WS12 WSX12 VDD VSS lshift
XLS13 WSL13 WSLB13 WS13 WSX13 VDD VSS lshift
XLS14 WSL14 WSLB14 WS14 WSX14 VDD VSS lshift
XLS15 WSL15 WSLB15 WS15 WSX15 VDD VSS lshift

* storage cells, column A then column B
XW0 WL VW0 VREF WS0 VDD VSS wcell
XW1 WL VW1 VREF WS1 VDD VSS wcell
XW2 WL VW2 VREF WS2 VDD VSS wcell
XW3 WL VW3 VREF WS3 VDD VSS wcell
XW4 WL VW4 VREF WS4 VDD VSS wcell
XW5 WL VW5 VREF WS5 VDD VSS wcell
XW6 WL VW6 VREF WS6 VDD VSS wcell
XW7 WL VW7 VREF WS7 VDD VSS wcell
XW8 WL VW8 VREF WS8 VDD VSS wcell
XW9 WL VW9 VREF WS9 VDD VSS wcell
XW10 WL VW10 VREF WS10 VDD VSS wcell
XW11 WL VW11 VREF WS11 VDD VSS wcell
XW12 WL VW12 VREF WS12 VDD VSS wcell
XW13 WL VW13 VREF WS13 VDD VSS wcell
XW14 WL VW14 VREF WS14 VDD VSS wcell
XW15 WL VW15 VREF WS15 VDD VSS wcell

* wire loads: the write line runs past both columns, each VW from its cell to its synapse
XCPWL WL VSS cparasitic c=200f
XCPT TAP VSS cparasitic c=20f
XCPW0 VW0 VSS cparasitic c=20f
XCPW1 VW1 VSS cparasitic c=20f
XCPW2 VW2 VSS cparasitic c=20f
XCPW3 VW3 VSS cparasitic c=20f
XCPW4 VW4 VSS cparasitic c=20f
XCPW5 VW5 VSS cparasitic c=20f
XCPW6 VW6 VSS cparasitic c=20f
XCPW7 VW7 VSS cparasitic c=20f
XCPW8 VW8 VSS cparasitic c=20f
XCPW9 VW9 VSS cparasitic c=20f
XCPW10 VW10 VSS cparasitic c=20f
XCPW11 VW11 VSS cparasitic c=20f
XCPW12 VW12 VSS cparasitic c=20f
XCPW13 VW13 VSS cparasitic c=20f
XCPW14 VW14 VSS cparasitic c=20f
XCPW15 VW15 VSS cparasitic c=20f

* DAC and write buffer
XDAC VDD VSS VREF NB PB D0 DB0 D1 DB1 D2 DB2 D3 DB3 D4 DB4 D5 DB5 D6 DB6 TAP wdac
XBUF VDD VSS TAP WL WL VREF NB PB EN ENB wbuf
.ends stored
