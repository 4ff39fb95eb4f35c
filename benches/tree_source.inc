* written by benches/tree_source.py with tools/prbs.py; do not edit
* 2.5 GHz clock rising at 0.38 ns + k x 400 ps, and four 2.5 Gb/s PRBS7 streams,
* stream n holding serial bits 4k+n, bit k starting at 0.4 ns + k x 400 ps, 150 mV a side
vsckp sckp dcm pwl(0.0000000e+00 1.5000000e-01 3.8000000e-10 1.5000000e-01 4.0083333e-10 1.5000000e-01 5.5916667e-10 1.5000000e-01
+ 6.0083333e-10 -1.5000000e-01 7.5916667e-10 -1.5000000e-01 8.0083333e-10 1.5000000e-01 9.5916667e-10 1.5000000e-01
+ 1.0008333e-09 -1.5000000e-01 1.1591667e-09 -1.5000000e-01 1.2008333e-09 1.5000000e-01 1.3591667e-09 1.5000000e-01
+ 1.4008333e-09 -1.5000000e-01 1.5591667e-09 -1.5000000e-01 1.6008333e-09 1.5000000e-01 1.7591667e-09 1.5000000e-01
+ 1.8008333e-09 -1.5000000e-01 1.9591667e-09 -1.5000000e-01 2.0008333e-09 1.5000000e-01 2.1591667e-09 1.5000000e-01
+ 2.2008333e-09 -1.5000000e-01 2.3591667e-09 -1.5000000e-01 2.4008333e-09 1.5000000e-01 2.5591667e-09 1.5000000e-01
+ 2.6008333e-09 -1.5000000e-01 2.7591667e-09 -1.5000000e-01 2.8008333e-09 1.5000000e-01 2.9591667e-09 1.5000000e-01
+ 3.0008333e-09 -1.5000000e-01 3.1591667e-09 -1.5000000e-01 3.2008333e-09 1.5000000e-01 3.3591667e-09 1.5000000e-01
+ 3.4008333e-09 -1.5000000e-01 3.5591667e-09 -1.5000000e-01 3.6008333e-09 1.5000000e-01 3.7591667e-09 1.5000000e-01
+ 3.8008333e-09 -1.5000000e-01 3.9591667e-09 -1.5000000e-01 4.0008333e-09 1.5000000e-01 4.1591667e-09 1.5000000e-01
+ 4.2008333e-09 -1.5000000e-01 4.3591667e-09 -1.5000000e-01 4.4008333e-09 1.5000000e-01 4.5591667e-09 1.5000000e-01
+ 4.6008333e-09 -1.5000000e-01 4.7591667e-09 -1.5000000e-01 4.8008333e-09 1.5000000e-01 4.9591667e-09 1.5000000e-01
+ 5.0008333e-09 -1.5000000e-01 5.1591667e-09 -1.5000000e-01 5.2008333e-09 1.5000000e-01 5.3591667e-09 1.5000000e-01
+ 5.4008333e-09 -1.5000000e-01 5.5591667e-09 -1.5000000e-01 5.6008333e-09 1.5000000e-01 5.7591667e-09 1.5000000e-01
+ 5.8008333e-09 -1.5000000e-01 5.9591667e-09 -1.5000000e-01 6.0008333e-09 1.5000000e-01 6.1591667e-09 1.5000000e-01
+ 6.2008333e-09 -1.5000000e-01 6.3591667e-09 -1.5000000e-01 6.4008333e-09 1.5000000e-01 6.5591667e-09 1.5000000e-01
+ 6.6008333e-09 -1.5000000e-01 6.7591667e-09 -1.5000000e-01 6.8008333e-09 1.5000000e-01 6.9591667e-09 1.5000000e-01
+ 7.0008333e-09 -1.5000000e-01 7.1591667e-09 -1.5000000e-01 7.2008333e-09 1.5000000e-01 7.3591667e-09 1.5000000e-01
+ 7.4008333e-09 -1.5000000e-01 7.5591667e-09 -1.5000000e-01 7.6008333e-09 1.5000000e-01 7.7591667e-09 1.5000000e-01
+ 7.8008333e-09 -1.5000000e-01 7.9591667e-09 -1.5000000e-01 8.0008333e-09 1.5000000e-01 8.1591667e-09 1.5000000e-01
+ 8.2008333e-09 -1.5000000e-01 8.3591667e-09 -1.5000000e-01 8.4008333e-09 1.5000000e-01 8.5591667e-09 1.5000000e-01
+ 8.6008333e-09 -1.5000000e-01 8.7591667e-09 -1.5000000e-01 8.8008333e-09 1.5000000e-01 8.9591667e-09 1.5000000e-01
+ 9.0008333e-09 -1.5000000e-01 9.1591667e-09 -1.5000000e-01 9.2008333e-09 1.5000000e-01 9.3591667e-09 1.5000000e-01
+ 9.4008333e-09 -1.5000000e-01 9.5591667e-09 -1.5000000e-01 9.6008333e-09 1.5000000e-01 9.7591667e-09 1.5000000e-01
+ 9.8008333e-09 -1.5000000e-01 9.9591667e-09 -1.5000000e-01 1.0000833e-08 1.5000000e-01 1.0159167e-08 1.5000000e-01
+ 1.0200833e-08 -1.5000000e-01 1.0359167e-08 -1.5000000e-01 1.0400833e-08 1.5000000e-01 1.0559167e-08 1.5000000e-01
+ 1.0600833e-08 -1.5000000e-01 1.0759167e-08 -1.5000000e-01 1.0800833e-08 1.5000000e-01 1.0959167e-08 1.5000000e-01
+ 1.1000833e-08 -1.5000000e-01 1.1159167e-08 -1.5000000e-01 1.1200833e-08 1.5000000e-01 1.1359167e-08 1.5000000e-01
+ 1.1400833e-08 -1.5000000e-01 1.1559167e-08 -1.5000000e-01 1.1600833e-08 1.5000000e-01 1.1759167e-08 1.5000000e-01
+ 1.1800833e-08 -1.5000000e-01 1.1959167e-08 -1.5000000e-01 1.2000833e-08 1.5000000e-01 1.2159167e-08 1.5000000e-01
+ 1.2200833e-08 -1.5000000e-01 1.2359167e-08 -1.5000000e-01 1.2400833e-08 1.5000000e-01 1.2559167e-08 1.5000000e-01
+ 1.2600833e-08 -1.5000000e-01 1.2759167e-08 -1.5000000e-01 1.2800833e-08 1.5000000e-01 1.2959167e-08 1.5000000e-01
+ 1.3000833e-08 -1.5000000e-01 1.3159167e-08 -1.5000000e-01 1.3200833e-08 1.5000000e-01 1.3359167e-08 1.5000000e-01
+ 1.3400833e-08 -1.5000000e-01 1.3559167e-08 -1.5000000e-01 1.3600833e-08 1.5000000e-01 1.3759167e-08 1.5000000e-01
+ 1.3800833e-08 -1.5000000e-01 1.3959167e-08 -1.5000000e-01 1.4000833e-08 1.5000000e-01 1.4159167e-08 1.5000000e-01
+ 1.4200833e-08 -1.5000000e-01 1.4359167e-08 -1.5000000e-01 1.4400833e-08 1.5000000e-01 1.4559167e-08 1.5000000e-01
+ 1.4600833e-08 -1.5000000e-01 1.4759167e-08 -1.5000000e-01 1.4800833e-08 1.5000000e-01 1.4959167e-08 1.5000000e-01
+ 1.5000833e-08 -1.5000000e-01 1.5159167e-08 -1.5000000e-01 1.5200833e-08 1.5000000e-01 1.5359167e-08 1.5000000e-01
+ 1.5400833e-08 -1.5000000e-01 1.5559167e-08 -1.5000000e-01 1.5600833e-08 1.5000000e-01 1.5759167e-08 1.5000000e-01
+ 1.5800833e-08 -1.5000000e-01 1.5959167e-08 -1.5000000e-01 1.6000833e-08 1.5000000e-01 1.6159167e-08 1.5000000e-01
+ 1.6200833e-08 -1.5000000e-01 1.6359167e-08 -1.5000000e-01 1.6400833e-08 1.5000000e-01 1.6559167e-08 1.5000000e-01
+ 1.6600833e-08 -1.5000000e-01 1.6759167e-08 -1.5000000e-01 1.6800833e-08 1.5000000e-01 1.6959167e-08 1.5000000e-01
+ 1.7000833e-08 -1.5000000e-01 1.7159167e-08 -1.5000000e-01 1.7200833e-08 1.5000000e-01 1.7359167e-08 1.5000000e-01
+ 1.7400833e-08 -1.5000000e-01 1.7559167e-08 -1.5000000e-01 1.7600833e-08 1.5000000e-01 1.7759167e-08 1.5000000e-01
+ 1.7800833e-08 -1.5000000e-01 1.7959167e-08 -1.5000000e-01 1.8000833e-08 1.5000000e-01 1.8159167e-08 1.5000000e-01
+ 1.8200833e-08 -1.5000000e-01 1.8359167e-08 -1.5000000e-01 1.8400833e-08 1.5000000e-01 1.8559167e-08 1.5000000e-01
+ 1.8600833e-08 -1.5000000e-01 1.8759167e-08 -1.5000000e-01 1.8800833e-08 1.5000000e-01 1.8959167e-08 1.5000000e-01
+ 1.9000833e-08 -1.5000000e-01 1.9159167e-08 -1.5000000e-01 1.9200833e-08 1.5000000e-01 1.9359167e-08 1.5000000e-01
+ 1.9400833e-08 -1.5000000e-01 1.9559167e-08 -1.5000000e-01 1.9600833e-08 1.5000000e-01 1.9759167e-08 1.5000000e-01
+ 1.9800833e-08 -1.5000000e-01 1.9959167e-08 -1.5000000e-01 2.0000833e-08 1.5000000e-01 2.0159167e-08 1.5000000e-01
+ 2.0200833e-08 -1.5000000e-01 2.0359167e-08 -1.5000000e-01 2.0400833e-08 1.5000000e-01 2.0559167e-08 1.5000000e-01
+ 2.0600833e-08 -1.5000000e-01 2.0759167e-08 -1.5000000e-01 2.0800833e-08 1.5000000e-01 2.0959167e-08 1.5000000e-01
+ 2.1000833e-08 -1.5000000e-01 2.1159167e-08 -1.5000000e-01 2.1200833e-08 1.5000000e-01 2.1359167e-08 1.5000000e-01
+ 2.1400833e-08 -1.5000000e-01 2.1559167e-08 -1.5000000e-01 2.1600833e-08 1.5000000e-01 2.1759167e-08 1.5000000e-01
+ 2.1800833e-08 -1.5000000e-01 2.1959167e-08 -1.5000000e-01 2.2000833e-08 1.5000000e-01 2.2159167e-08 1.5000000e-01
+ 2.2200833e-08 -1.5000000e-01 2.2359167e-08 -1.5000000e-01 2.2400833e-08 1.5000000e-01 2.2559167e-08 1.5000000e-01
+ 2.2600833e-08 -1.5000000e-01 2.2780000e-08 -1.5000000e-01)
vsckn sckn dcm pwl(0.0000000e+00 -1.5000000e-01 3.8000000e-10 -1.5000000e-01 4.0083333e-10 -1.5000000e-01 5.5916667e-10 -1.5000000e-01
+ 6.0083333e-10 1.5000000e-01 7.5916667e-10 1.5000000e-01 8.0083333e-10 -1.5000000e-01 9.5916667e-10 -1.5000000e-01
+ 1.0008333e-09 1.5000000e-01 1.1591667e-09 1.5000000e-01 1.2008333e-09 -1.5000000e-01 1.3591667e-09 -1.5000000e-01
+ 1.4008333e-09 1.5000000e-01 1.5591667e-09 1.5000000e-01 1.6008333e-09 -1.5000000e-01 1.7591667e-09 -1.5000000e-01
+ 1.8008333e-09 1.5000000e-01 1.9591667e-09 1.5000000e-01 2.0008333e-09 -1.5000000e-01 2.1591667e-09 -1.5000000e-01
+ 2.2008333e-09 1.5000000e-01 2.3591667e-09 1.5000000e-01 2.4008333e-09 -1.5000000e-01 2.5591667e-09 -1.5000000e-01
+ 2.6008333e-09 1.5000000e-01 2.7591667e-09 1.5000000e-01 2.8008333e-09 -1.5000000e-01 2.9591667e-09 -1.5000000e-01
+ 3.0008333e-09 1.5000000e-01 3.1591667e-09 1.5000000e-01 3.2008333e-09 -1.5000000e-01 3.3591667e-09 -1.5000000e-01
+ 3.4008333e-09 1.5000000e-01 3.5591667e-09 1.5000000e-01 3.6008333e-09 -1.5000000e-01 3.7591667e-09 -1.5000000e-01
+ 3.8008333e-09 1.5000000e-01 3.9591667e-09 1.5000000e-01 4.0008333e-09 -1.5000000e-01 4.1591667e-09 -1.5000000e-01
+ 4.2008333e-09 1.5000000e-01 4.3591667e-09 1.5000000e-01 4.4008333e-09 -1.5000000e-01 4.5591667e-09 -1.5000000e-01
+ 4.6008333e-09 1.5000000e-01 4.7591667e-09 1.5000000e-01 4.8008333e-09 -1.5000000e-01 4.9591667e-09 -1.5000000e-01
+ 5.0008333e-09 1.5000000e-01 5.1591667e-09 1.5000000e-01 5.2008333e-09 -1.5000000e-01 5.3591667e-09 -1.5000000e-01
+ 5.4008333e-09 1.5000000e-01 5.5591667e-09 1.5000000e-01 5.6008333e-09 -1.5000000e-01 5.7591667e-09 -1.5000000e-01
+ 5.8008333e-09 1.5000000e-01 5.9591667e-09 1.5000000e-01 6.0008333e-09 -1.5000000e-01 6.1591667e-09 -1.5000000e-01
+ 6.2008333e-09 1.5000000e-01 6.3591667e-09 1.5000000e-01 6.4008333e-09 -1.5000000e-01 6.5591667e-09 -1.5000000e-01
+ 6.6008333e-09 1.5000000e-01 6.7591667e-09 1.5000000e-01 6.8008333e-09 -1.5000000e-01 6.9591667e-09 -1.5000000e-01
+ 7.0008333e-09 1.5000000e-01 7.1591667e-09 1.5000000e-01 7.2008333e-09 -1.5000000e-01 7.3591667e-09 -1.5000000e-01
+ 7.4008333e-09 1.5000000e-01 7.5591667e-09 1.5000000e-01 7.6008333e-09 -1.5000000e-01 7.7591667e-09 -1.5000000e-01
+ 7.8008333e-09 1.5000000e-01 7.9591667e-09 1.5000000e-01 8.0008333e-09 -1.5000000e-01 8.1591667e-09 -1.5000000e-01
+ 8.2008333e-09 1.5000000e-01 8.3591667e-09 1.5000000e-01 8.4008333e-09 -1.5000000e-01 8.5591667e-09 -1.5000000e-01
+ 8.6008333e-09 1.5000000e-01 8.7591667e-09 1.5000000e-01 8.8008333e-09 -1.5000000e-01 8.9591667e-09 -1.5000000e-01
+ 9.0008333e-09 1.5000000e-01 9.1591667e-09 1.5000000e-01 9.2008333e-09 -1.5000000e-01 9.3591667e-09 -1.5000000e-01
+ 9.4008333e-09 1.5000000e-01 9.5591667e-09 1.5000000e-01 9.6008333e-09 -1.5000000e-01 9.7591667e-09 -1.5000000e-01
+ 9.8008333e-09 1.5000000e-01 9.9591667e-09 1.5000000e-01 1.0000833e-08 -1.5000000e-01 1.0159167e-08 -1.5000000e-01
+ 1.0200833e-08 1.5000000e-01 1.0359167e-08 1.5000000e-01 1.0400833e-08 -1.5000000e-01 1.0559167e-08 -1.5000000e-01
+ 1.0600833e-08 1.5000000e-01 1.0759167e-08 1.5000000e-01 1.0800833e-08 -1.5000000e-01 1.0959167e-08 -1.5000000e-01
+ 1.1000833e-08 1.5000000e-01 1.1159167e-08 1.5000000e-01 1.1200833e-08 -1.5000000e-01 1.1359167e-08 -1.5000000e-01
+ 1.1400833e-08 1.5000000e-01 1.1559167e-08 1.5000000e-01 1.1600833e-08 -1.5000000e-01 1.1759167e-08 -1.5000000e-01
+ 1.1800833e-08 1.5000000e-01 1.1959167e-08 1.5000000e-01 1.2000833e-08 -1.5000000e-01 1.2159167e-08 -1.5000000e-01
+ 1.2200833e-08 1.5000000e-01 1.2359167e-08 1.5000000e-01 1.2400833e-08 -1.5000000e-01 1.2559167e-08 -1.5000000e-01
+ 1.2600833e-08 1.5000000e-01 1.2759167e-08 1.5000000e-01 1.2800833e-08 -1.5000000e-01 1.2959167e-08 -1.5000000e-01
+ 1.3000833e-08 1.5000000e-01 1.3159167e-08 1.5000000e-01 1.3200833e-08 -1.5000000e-01 1.3359167e-08 -1.5000000e-01
+ 1.3400833e-08 1.5000000e-01 1.3559167e-08 1.5000000e-01 1.3600833e-08 -1.5000000e-01 1.3759167e-08 -1.5000000e-01
+ 1.3800833e-08 1.5000000e-01 1.3959167e-08 1.5000000e-01 1.4000833e-08 -1.5000000e-01 1.4159167e-08 -1.5000000e-01
+ 1.4200833e-08 1.5000000e-01 1.4359167e-08 1.5000000e-01 1.4400833e-08 -1.5000000e-01 1.4559167e-08 -1.5000000e-01
+ 1.4600833e-08 1.5000000e-01 1.4759167e-08 1.5000000e-01 1.4800833e-08 -1.5000000e-01 1.4959167e-08 -1.5000000e-01
+ 1.5000833e-08 1.5000000e-01 1.5159167e-08 1.5000000e-01 1.5200833e-08 -1.5000000e-01 1.5359167e-08 -1.5000000e-01
+ 1.5400833e-08 1.5000000e-01 1.5559167e-08 1.5000000e-01 1.5600833e-08 -1.5000000e-01 1.5759167e-08 -1.5000000e-01
+ 1.5800833e-08 1.5000000e-01 1.5959167e-08 1.5000000e-01 1.6000833e-08 -1.5000000e-01 1.6159167e-08 -1.5000000e-01
+ 1.6200833e-08 1.5000000e-01 1.6359167e-08 1.5000000e-01 1.6400833e-08 -1.5000000e-01 1.6559167e-08 -1.5000000e-01
+ 1.6600833e-08 1.5000000e-01 1.6759167e-08 1.5000000e-01 1.6800833e-08 -1.5000000e-01 1.6959167e-08 -1.5000000e-01
+ 1.7000833e-08 1.5000000e-01 1.7159167e-08 1.5000000e-01 1.7200833e-08 -1.5000000e-01 1.7359167e-08 -1.5000000e-01
+ 1.7400833e-08 1.5000000e-01 1.7559167e-08 1.5000000e-01 1.7600833e-08 -1.5000000e-01 1.7759167e-08 -1.5000000e-01
+ 1.7800833e-08 1.5000000e-01 1.7959167e-08 1.5000000e-01 1.8000833e-08 -1.5000000e-01 1.8159167e-08 -1.5000000e-01
+ 1.8200833e-08 1.5000000e-01 1.8359167e-08 1.5000000e-01 1.8400833e-08 -1.5000000e-01 1.8559167e-08 -1.5000000e-01
+ 1.8600833e-08 1.5000000e-01 1.8759167e-08 1.5000000e-01 1.8800833e-08 -1.5000000e-01 1.8959167e-08 -1.5000000e-01
+ 1.9000833e-08 1.5000000e-01 1.9159167e-08 1.5000000e-01 1.9200833e-08 -1.5000000e-01 1.9359167e-08 -1.5000000e-01
+ 1.9400833e-08 1.5000000e-01 1.9559167e-08 1.5000000e-01 1.9600833e-08 -1.5000000e-01 1.9759167e-08 -1.5000000e-01
+ 1.9800833e-08 1.5000000e-01 1.9959167e-08 1.5000000e-01 2.0000833e-08 -1.5000000e-01 2.0159167e-08 -1.5000000e-01
+ 2.0200833e-08 1.5000000e-01 2.0359167e-08 1.5000000e-01 2.0400833e-08 -1.5000000e-01 2.0559167e-08 -1.5000000e-01
+ 2.0600833e-08 1.5000000e-01 2.0759167e-08 1.5000000e-01 2.0800833e-08 -1.5000000e-01 2.0959167e-08 -1.5000000e-01
+ 2.1000833e-08 1.5000000e-01 2.1159167e-08 1.5000000e-01 2.1200833e-08 -1.5000000e-01 2.1359167e-08 -1.5000000e-01
+ 2.1400833e-08 1.5000000e-01 2.1559167e-08 1.5000000e-01 2.1600833e-08 -1.5000000e-01 2.1759167e-08 -1.5000000e-01
+ 2.1800833e-08 1.5000000e-01 2.1959167e-08 1.5000000e-01 2.2000833e-08 -1.5000000e-01 2.2159167e-08 -1.5000000e-01
+ 2.2200833e-08 1.5000000e-01 2.2359167e-08 1.5000000e-01 2.2400833e-08 -1.5000000e-01 2.2559167e-08 -1.5000000e-01
+ 2.2600833e-08 1.5000000e-01 2.2780000e-08 1.5000000e-01)
vs0p s0p dcm pwl(0.0000000e+00 -1.5000000e-01 4.0000000e-10 -1.5000000e-01 4.2083333e-10 -1.5000000e-01 1.5791667e-09 -1.5000000e-01
+ 1.6208333e-09 1.5000000e-01 1.9791667e-09 1.5000000e-01 2.0208333e-09 -1.5000000e-01 2.3791667e-09 -1.5000000e-01
+ 2.4208333e-09 1.5000000e-01 3.1791667e-09 1.5000000e-01 3.2208333e-09 -1.5000000e-01 3.9791667e-09 -1.5000000e-01
+ 4.0208333e-09 1.5000000e-01 5.1791667e-09 1.5000000e-01 5.2208333e-09 -1.5000000e-01 5.5791667e-09 -1.5000000e-01
+ 5.6208333e-09 1.5000000e-01 5.9791667e-09 1.5000000e-01 6.0208333e-09 -1.5000000e-01 6.3791667e-09 -1.5000000e-01
+ 6.4208333e-09 1.5000000e-01 6.7791667e-09 1.5000000e-01 6.8208333e-09 -1.5000000e-01 7.5791667e-09 -1.5000000e-01
+ 7.6208333e-09 1.5000000e-01 9.5791667e-09 1.5000000e-01 9.6208333e-09 -1.5000000e-01 9.9791667e-09 -1.5000000e-01
+ 1.0020833e-08 1.5000000e-01 1.0379167e-08 1.5000000e-01 1.0420833e-08 -1.5000000e-01 1.1979167e-08 -1.5000000e-01
+ 1.2020833e-08 1.5000000e-01 1.3179167e-08 1.5000000e-01 1.3220833e-08 -1.5000000e-01 1.4379167e-08 -1.5000000e-01
+ 1.4420833e-08 1.5000000e-01 1.4779167e-08 1.5000000e-01 1.4820833e-08 -1.5000000e-01 1.5579167e-08 -1.5000000e-01
+ 1.5620833e-08 1.5000000e-01 1.5979167e-08 1.5000000e-01 1.6020833e-08 -1.5000000e-01 1.6779167e-08 -1.5000000e-01
+ 1.6820833e-08 1.5000000e-01 1.7579167e-08 1.5000000e-01 1.7620833e-08 -1.5000000e-01 1.7979167e-08 -1.5000000e-01
+ 1.8020833e-08 1.5000000e-01 1.8779167e-08 1.5000000e-01 1.8820833e-08 -1.5000000e-01 1.9179167e-08 -1.5000000e-01
+ 1.9220833e-08 1.5000000e-01 1.9579167e-08 1.5000000e-01 1.9620833e-08 -1.5000000e-01 1.9979167e-08 -1.5000000e-01
+ 2.0020833e-08 1.5000000e-01 2.0779167e-08 1.5000000e-01 2.0820833e-08 -1.5000000e-01 2.1179167e-08 -1.5000000e-01
+ 2.1220833e-08 1.5000000e-01 2.2800000e-08 1.5000000e-01)
vs0n s0n dcm pwl(0.0000000e+00 1.5000000e-01 4.0000000e-10 1.5000000e-01 4.2083333e-10 1.5000000e-01 1.5791667e-09 1.5000000e-01
+ 1.6208333e-09 -1.5000000e-01 1.9791667e-09 -1.5000000e-01 2.0208333e-09 1.5000000e-01 2.3791667e-09 1.5000000e-01
+ 2.4208333e-09 -1.5000000e-01 3.1791667e-09 -1.5000000e-01 3.2208333e-09 1.5000000e-01 3.9791667e-09 1.5000000e-01
+ 4.0208333e-09 -1.5000000e-01 5.1791667e-09 -1.5000000e-01 5.2208333e-09 1.5000000e-01 5.5791667e-09 1.5000000e-01
+ 5.6208333e-09 -1.5000000e-01 5.9791667e-09 -1.5000000e-01 6.0208333e-09 1.5000000e-01 6.3791667e-09 1.5000000e-01
+ 6.4208333e-09 -1.5000000e-01 6.7791667e-09 -1.5000000e-01 6.8208333e-09 1.5000000e-01 7.5791667e-09 1.5000000e-01
+ 7.6208333e-09 -1.5000000e-01 9.5791667e-09 -1.5000000e-01 9.6208333e-09 1.5000000e-01 9.9791667e-09 1.5000000e-01
+ 1.0020833e-08 -1.5000000e-01 1.0379167e-08 -1.5000000e-01 1.0420833e-08 1.5000000e-01 1.1979167e-08 1.5000000e-01
+ 1.2020833e-08 -1.5000000e-01 1.3179167e-08 -1.5000000e-01 1.3220833e-08 1.5000000e-01 1.4379167e-08 1.5000000e-01
+ 1.4420833e-08 -1.5000000e-01 1.4779167e-08 -1.5000000e-01 1.4820833e-08 1.5000000e-01 1.5579167e-08 1.5000000e-01
+ 1.5620833e-08 -1.5000000e-01 1.5979167e-08 -1.5000000e-01 1.6020833e-08 1.5000000e-01 1.6779167e-08 1.5000000e-01
+ 1.6820833e-08 -1.5000000e-01 1.7579167e-08 -1.5000000e-01 1.7620833e-08 1.5000000e-01 1.7979167e-08 1.5000000e-01
+ 1.8020833e-08 -1.5000000e-01 1.8779167e-08 -1.5000000e-01 1.8820833e-08 1.5000000e-01 1.9179167e-08 1.5000000e-01
+ 1.9220833e-08 -1.5000000e-01 1.9579167e-08 -1.5000000e-01 1.9620833e-08 1.5000000e-01 1.9979167e-08 1.5000000e-01
+ 2.0020833e-08 -1.5000000e-01 2.0779167e-08 -1.5000000e-01 2.0820833e-08 1.5000000e-01 2.1179167e-08 1.5000000e-01
+ 2.1220833e-08 -1.5000000e-01 2.2800000e-08 -1.5000000e-01)
vs1p s1p dcm pwl(0.0000000e+00 -1.5000000e-01 4.0000000e-10 -1.5000000e-01 4.2083333e-10 -1.5000000e-01 1.5791667e-09 -1.5000000e-01
+ 1.6208333e-09 1.5000000e-01 1.9791667e-09 1.5000000e-01 2.0208333e-09 -1.5000000e-01 2.7791667e-09 -1.5000000e-01
+ 2.8208333e-09 1.5000000e-01 3.1791667e-09 1.5000000e-01 3.2208333e-09 -1.5000000e-01 3.9791667e-09 -1.5000000e-01
+ 4.0208333e-09 1.5000000e-01 4.7791667e-09 1.5000000e-01 4.8208333e-09 -1.5000000e-01 5.1791667e-09 -1.5000000e-01
+ 5.2208333e-09 1.5000000e-01 5.9791667e-09 1.5000000e-01 6.0208333e-09 -1.5000000e-01 6.3791667e-09 -1.5000000e-01
+ 6.4208333e-09 1.5000000e-01 6.7791667e-09 1.5000000e-01 6.8208333e-09 -1.5000000e-01 7.1791667e-09 -1.5000000e-01
+ 7.2208333e-09 1.5000000e-01 7.9791667e-09 1.5000000e-01 8.0208333e-09 -1.5000000e-01 8.3791667e-09 -1.5000000e-01
+ 8.4208333e-09 1.5000000e-01 9.9791667e-09 1.5000000e-01 1.0020833e-08 -1.5000000e-01 1.0379167e-08 -1.5000000e-01
+ 1.0420833e-08 1.5000000e-01 1.1179167e-08 1.5000000e-01 1.1220833e-08 -1.5000000e-01 1.2379167e-08 -1.5000000e-01
+ 1.2420833e-08 1.5000000e-01 1.3179167e-08 1.5000000e-01 1.3220833e-08 -1.5000000e-01 1.3579167e-08 -1.5000000e-01
+ 1.3620833e-08 1.5000000e-01 1.3979167e-08 1.5000000e-01 1.4020833e-08 -1.5000000e-01 1.4779167e-08 -1.5000000e-01
+ 1.4820833e-08 1.5000000e-01 1.5179167e-08 1.5000000e-01 1.5220833e-08 -1.5000000e-01 1.5579167e-08 -1.5000000e-01
+ 1.5620833e-08 1.5000000e-01 1.6779167e-08 1.5000000e-01 1.6820833e-08 -1.5000000e-01 1.7179167e-08 -1.5000000e-01
+ 1.7220833e-08 1.5000000e-01 1.8379167e-08 1.5000000e-01 1.8420833e-08 -1.5000000e-01 1.9179167e-08 -1.5000000e-01
+ 1.9220833e-08 1.5000000e-01 1.9979167e-08 1.5000000e-01 2.0020833e-08 -1.5000000e-01 2.0779167e-08 -1.5000000e-01
+ 2.0820833e-08 1.5000000e-01 2.1179167e-08 1.5000000e-01 2.1220833e-08 -1.5000000e-01 2.1579167e-08 -1.5000000e-01
+ 2.1620833e-08 1.5000000e-01 2.1979167e-08 1.5000000e-01 2.2020833e-08 -1.5000000e-01 2.2379167e-08 -1.5000000e-01
+ 2.2420833e-08 1.5000000e-01 2.2800000e-08 1.5000000e-01)
vs1n s1n dcm pwl(0.0000000e+00 1.5000000e-01 4.0000000e-10 1.5000000e-01 4.2083333e-10 1.5000000e-01 1.5791667e-09 1.5000000e-01
+ 1.6208333e-09 -1.5000000e-01 1.9791667e-09 -1.5000000e-01 2.0208333e-09 1.5000000e-01 2.7791667e-09 1.5000000e-01
+ 2.8208333e-09 -1.5000000e-01 3.1791667e-09 -1.5000000e-01 3.2208333e-09 1.5000000e-01 3.9791667e-09 1.5000000e-01
+ 4.0208333e-09 -1.5000000e-01 4.7791667e-09 -1.5000000e-01 4.8208333e-09 1.5000000e-01 5.1791667e-09 1.5000000e-01
+ 5.2208333e-09 -1.5000000e-01 5.9791667e-09 -1.5000000e-01 6.0208333e-09 1.5000000e-01 6.3791667e-09 1.5000000e-01
+ 6.4208333e-09 -1.5000000e-01 6.7791667e-09 -1.5000000e-01 6.8208333e-09 1.5000000e-01 7.1791667e-09 1.5000000e-01
+ 7.2208333e-09 -1.5000000e-01 7.9791667e-09 -1.5000000e-01 8.0208333e-09 1.5000000e-01 8.3791667e-09 1.5000000e-01
+ 8.4208333e-09 -1.5000000e-01 9.9791667e-09 -1.5000000e-01 1.0020833e-08 1.5000000e-01 1.0379167e-08 1.5000000e-01
+ 1.0420833e-08 -1.5000000e-01 1.1179167e-08 -1.5000000e-01 1.1220833e-08 1.5000000e-01 1.2379167e-08 1.5000000e-01
+ 1.2420833e-08 -1.5000000e-01 1.3179167e-08 -1.5000000e-01 1.3220833e-08 1.5000000e-01 1.3579167e-08 1.5000000e-01
+ 1.3620833e-08 -1.5000000e-01 1.3979167e-08 -1.5000000e-01 1.4020833e-08 1.5000000e-01 1.4779167e-08 1.5000000e-01
+ 1.4820833e-08 -1.5000000e-01 1.5179167e-08 -1.5000000e-01 1.5220833e-08 1.5000000e-01 1.5579167e-08 1.5000000e-01
+ 1.5620833e-08 -1.5000000e-01 1.6779167e-08 -1.5000000e-01 1.6820833e-08 1.5000000e-01 1.7179167e-08 1.5000000e-01
+ 1.7220833e-08 -1.5000000e-01 1.8379167e-08 -1.5000000e-01 1.8420833e-08 1.5000000e-01 1.9179167e-08 1.5000000e-01
+ 1.9220833e-08 -1.5000000e-01 1.9979167e-08 -1.5000000e-01 2.0020833e-08 1.5000000e-01 2.0779167e-08 1.5000000e-01
+ 2.0820833e-08 -1.5000000e-01 2.1179167e-08 -1.5000000e-01 2.1220833e-08 1.5000000e-01 2.1579167e-08 1.5000000e-01
+ 2.1620833e-08 -1.5000000e-01 2.1979167e-08 -1.5000000e-01 2.2020833e-08 1.5000000e-01 2.2379167e-08 1.5000000e-01
+ 2.2420833e-08 -1.5000000e-01 2.2800000e-08 -1.5000000e-01)
vs2p s2p dcm pwl(0.0000000e+00 -1.5000000e-01 4.0000000e-10 -1.5000000e-01 4.2083333e-10 -1.5000000e-01 7.7916667e-10 -1.5000000e-01
+ 8.2083333e-10 1.5000000e-01 1.1791667e-09 1.5000000e-01 1.2208333e-09 -1.5000000e-01 1.9791667e-09 -1.5000000e-01
+ 2.0208333e-09 1.5000000e-01 2.3791667e-09 1.5000000e-01 2.4208333e-09 -1.5000000e-01 2.7791667e-09 -1.5000000e-01
+ 2.8208333e-09 1.5000000e-01 3.9791667e-09 1.5000000e-01 4.0208333e-09 -1.5000000e-01 4.3791667e-09 -1.5000000e-01
+ 4.4208333e-09 1.5000000e-01 5.5791667e-09 1.5000000e-01 5.6208333e-09 -1.5000000e-01 6.3791667e-09 -1.5000000e-01
+ 6.4208333e-09 1.5000000e-01 7.1791667e-09 1.5000000e-01 7.2208333e-09 -1.5000000e-01 7.9791667e-09 -1.5000000e-01
+ 8.0208333e-09 1.5000000e-01 8.3791667e-09 1.5000000e-01 8.4208333e-09 -1.5000000e-01 8.7791667e-09 -1.5000000e-01
+ 8.8208333e-09 1.5000000e-01 9.1791667e-09 1.5000000e-01 9.2208333e-09 -1.5000000e-01 9.5791667e-09 -1.5000000e-01
+ 9.6208333e-09 1.5000000e-01 9.9791667e-09 1.5000000e-01 1.0020833e-08 -1.5000000e-01 1.0379167e-08 -1.5000000e-01
+ 1.0420833e-08 1.5000000e-01 1.3179167e-08 1.5000000e-01 1.3220833e-08 -1.5000000e-01 1.5579167e-08 -1.5000000e-01
+ 1.5620833e-08 1.5000000e-01 1.5979167e-08 1.5000000e-01 1.6020833e-08 -1.5000000e-01 1.7979167e-08 -1.5000000e-01
+ 1.8020833e-08 1.5000000e-01 1.8779167e-08 1.5000000e-01 1.8820833e-08 -1.5000000e-01 2.0379167e-08 -1.5000000e-01
+ 2.0420833e-08 1.5000000e-01 2.0779167e-08 1.5000000e-01 2.0820833e-08 -1.5000000e-01 2.1179167e-08 -1.5000000e-01
+ 2.1220833e-08 1.5000000e-01 2.1579167e-08 1.5000000e-01 2.1620833e-08 -1.5000000e-01 2.2800000e-08 -1.5000000e-01)
vs2n s2n dcm pwl(0.0000000e+00 1.5000000e-01 4.0000000e-10 1.5000000e-01 4.2083333e-10 1.5000000e-01 7.7916667e-10 1.5000000e-01
+ 8.2083333e-10 -1.5000000e-01 1.1791667e-09 -1.5000000e-01 1.2208333e-09 1.5000000e-01 1.9791667e-09 1.5000000e-01
+ 2.0208333e-09 -1.5000000e-01 2.3791667e-09 -1.5000000e-01 2.4208333e-09 1.5000000e-01 2.7791667e-09 1.5000000e-01
+ 2.8208333e-09 -1.5000000e-01 3.9791667e-09 -1.5000000e-01 4.0208333e-09 1.5000000e-01 4.3791667e-09 1.5000000e-01
+ 4.4208333e-09 -1.5000000e-01 5.5791667e-09 -1.5000000e-01 5.6208333e-09 1.5000000e-01 6.3791667e-09 1.5000000e-01
+ 6.4208333e-09 -1.5000000e-01 7.1791667e-09 -1.5000000e-01 7.2208333e-09 1.5000000e-01 7.9791667e-09 1.5000000e-01
+ 8.0208333e-09 -1.5000000e-01 8.3791667e-09 -1.5000000e-01 8.4208333e-09 1.5000000e-01 8.7791667e-09 1.5000000e-01
+ 8.8208333e-09 -1.5000000e-01 9.1791667e-09 -1.5000000e-01 9.2208333e-09 1.5000000e-01 9.5791667e-09 1.5000000e-01
+ 9.6208333e-09 -1.5000000e-01 9.9791667e-09 -1.5000000e-01 1.0020833e-08 1.5000000e-01 1.0379167e-08 1.5000000e-01
+ 1.0420833e-08 -1.5000000e-01 1.3179167e-08 -1.5000000e-01 1.3220833e-08 1.5000000e-01 1.5579167e-08 1.5000000e-01
+ 1.5620833e-08 -1.5000000e-01 1.5979167e-08 -1.5000000e-01 1.6020833e-08 1.5000000e-01 1.7979167e-08 1.5000000e-01
+ 1.8020833e-08 -1.5000000e-01 1.8779167e-08 -1.5000000e-01 1.8820833e-08 1.5000000e-01 2.0379167e-08 1.5000000e-01
+ 2.0420833e-08 -1.5000000e-01 2.0779167e-08 -1.5000000e-01 2.0820833e-08 1.5000000e-01 2.1179167e-08 1.5000000e-01
+ 2.1220833e-08 -1.5000000e-01 2.1579167e-08 -1.5000000e-01 2.1620833e-08 1.5000000e-01 2.2800000e-08 1.5000000e-01)
vs3p s3p dcm pwl(0.0000000e+00 -1.5000000e-01 4.0000000e-10 -1.5000000e-01 4.2083333e-10 -1.5000000e-01 2.7791667e-09 -1.5000000e-01
+ 2.8208333e-09 1.5000000e-01 3.1791667e-09 1.5000000e-01 3.2208333e-09 -1.5000000e-01 5.1791667e-09 -1.5000000e-01
+ 5.2208333e-09 1.5000000e-01 5.9791667e-09 1.5000000e-01 6.0208333e-09 -1.5000000e-01 7.5791667e-09 -1.5000000e-01
+ 7.6208333e-09 1.5000000e-01 7.9791667e-09 1.5000000e-01 8.0208333e-09 -1.5000000e-01 8.3791667e-09 -1.5000000e-01
+ 8.4208333e-09 1.5000000e-01 8.7791667e-09 1.5000000e-01 8.8208333e-09 -1.5000000e-01 9.9791667e-09 -1.5000000e-01
+ 1.0020833e-08 1.5000000e-01 1.1579167e-08 1.5000000e-01 1.1620833e-08 -1.5000000e-01 1.2379167e-08 -1.5000000e-01
+ 1.2420833e-08 1.5000000e-01 1.2779167e-08 1.5000000e-01 1.2820833e-08 -1.5000000e-01 1.3979167e-08 -1.5000000e-01
+ 1.4020833e-08 1.5000000e-01 1.4379167e-08 1.5000000e-01 1.4420833e-08 -1.5000000e-01 1.4779167e-08 -1.5000000e-01
+ 1.4820833e-08 1.5000000e-01 1.5579167e-08 1.5000000e-01 1.5620833e-08 -1.5000000e-01 1.6379167e-08 -1.5000000e-01
+ 1.6420833e-08 1.5000000e-01 1.7579167e-08 1.5000000e-01 1.7620833e-08 -1.5000000e-01 1.7979167e-08 -1.5000000e-01
+ 1.8020833e-08 1.5000000e-01 1.8379167e-08 1.5000000e-01 1.8420833e-08 -1.5000000e-01 1.8779167e-08 -1.5000000e-01
+ 1.8820833e-08 1.5000000e-01 1.9179167e-08 1.5000000e-01 1.9220833e-08 -1.5000000e-01 1.9979167e-08 -1.5000000e-01
+ 2.0020833e-08 1.5000000e-01 2.1979167e-08 1.5000000e-01 2.2020833e-08 -1.5000000e-01 2.2379167e-08 -1.5000000e-01
+ 2.2420833e-08 1.5000000e-01 2.2800000e-08 1.5000000e-01)
vs3n s3n dcm pwl(0.0000000e+00 1.5000000e-01 4.0000000e-10 1.5000000e-01 4.2083333e-10 1.5000000e-01 2.7791667e-09 1.5000000e-01
+ 2.8208333e-09 -1.5000000e-01 3.1791667e-09 -1.5000000e-01 3.2208333e-09 1.5000000e-01 5.1791667e-09 1.5000000e-01
+ 5.2208333e-09 -1.5000000e-01 5.9791667e-09 -1.5000000e-01 6.0208333e-09 1.5000000e-01 7.5791667e-09 1.5000000e-01
+ 7.6208333e-09 -1.5000000e-01 7.9791667e-09 -1.5000000e-01 8.0208333e-09 1.5000000e-01 8.3791667e-09 1.5000000e-01
+ 8.4208333e-09 -1.5000000e-01 8.7791667e-09 -1.5000000e-01 8.8208333e-09 1.5000000e-01 9.9791667e-09 1.5000000e-01
+ 1.0020833e-08 -1.5000000e-01 1.1579167e-08 -1.5000000e-01 1.1620833e-08 1.5000000e-01 1.2379167e-08 1.5000000e-01
+ 1.2420833e-08 -1.5000000e-01 1.2779167e-08 -1.5000000e-01 1.2820833e-08 1.5000000e-01 1.3979167e-08 1.5000000e-01
+ 1.4020833e-08 -1.5000000e-01 1.4379167e-08 -1.5000000e-01 1.4420833e-08 1.5000000e-01 1.4779167e-08 1.5000000e-01
+ 1.4820833e-08 -1.5000000e-01 1.5579167e-08 -1.5000000e-01 1.5620833e-08 1.5000000e-01 1.6379167e-08 1.5000000e-01
+ 1.6420833e-08 -1.5000000e-01 1.7579167e-08 -1.5000000e-01 1.7620833e-08 1.5000000e-01 1.7979167e-08 1.5000000e-01
+ 1.8020833e-08 -1.5000000e-01 1.8379167e-08 -1.5000000e-01 1.8420833e-08 1.5000000e-01 1.8779167e-08 1.5000000e-01
+ 1.8820833e-08 -1.5000000e-01 1.9179167e-08 -1.5000000e-01 1.9220833e-08 1.5000000e-01 1.9979167e-08 1.5000000e-01
+ 2.0020833e-08 -1.5000000e-01 2.1979167e-08 -1.5000000e-01 2.2020833e-08 1.5000000e-01 2.2379167e-08 1.5000000e-01
+ 2.2420833e-08 -1.5000000e-01 2.2800000e-08 -1.5000000e-01)
