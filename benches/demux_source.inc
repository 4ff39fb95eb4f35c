* written by benches/demux_source.py (PRBS7 seed 0x2a, 175 bits); edit the script, not this file
* bit n starts at 500 ps + n x 100 ps, {hs} a side about the common mode dcm
vdp sdp dcm pwl(
+ 0p {hs} 1179p {hs} 1221p {-hs} 1779p {-hs} 1821p {hs} 1879p {hs} 1921p {-hs}
+ 2379p {-hs} 2421p {hs} 2579p {hs} 2621p {-hs} 2979p {-hs} 3021p {hs} 3079p {hs}
+ 3121p {-hs} 3179p {-hs} 3221p {hs} 3279p {hs} 3321p {-hs} 3579p {-hs} 3621p {hs}
+ 3979p {hs} 4021p {-hs} 4179p {-hs} 4221p {hs} 4279p {hs} 4321p {-hs} 4579p {-hs}
+ 4621p {hs} 4679p {hs} 4721p {-hs} 4779p {-hs} 4821p {hs} 4979p {hs} 5021p {-hs}
+ 5179p {-hs} 5221p {hs} 5479p {hs} 5521p {-hs} 5579p {-hs} 5621p {hs} 5679p {hs}
+ 5721p {-hs} 5779p {-hs} 5821p {hs} 5879p {hs} 5921p {-hs} 6079p {-hs} 6121p {hs}
+ 6579p {hs} 6621p {-hs} 6679p {-hs} 6721p {hs} 6779p {hs} 6821p {-hs} 7179p {-hs}
+ 7221p {hs} 7479p {hs} 7521p {-hs} 7779p {-hs} 7821p {hs} 7879p {hs} 7921p {-hs}
+ 8079p {-hs} 8121p {hs} 8179p {hs} 8221p {-hs} 8379p {-hs} 8421p {hs} 8579p {hs}
+ 8621p {-hs} 8679p {-hs} 8721p {hs} 8879p {hs} 8921p {-hs} 8979p {-hs} 9021p {hs}
+ 9079p {hs} 9121p {-hs} 9179p {-hs} 9221p {hs} 9379p {hs} 9421p {-hs} 9479p {-hs}
+ 9521p {hs} 9879p {hs} 9921p {-hs} 9979p {-hs} 10021p {hs} 10179p {hs} 10221p {-hs}
+ 10479p {-hs} 10521p {hs} 10679p {hs} 10721p {-hs} 10779p {-hs} 10821p {hs} 10879p {hs}
+ 10921p {-hs} 11079p {-hs} 11121p {hs} 11179p {hs} 11221p {-hs} 11279p {-hs} 11321p {hs}
+ 11579p {hs} 11621p {-hs} 11679p {-hs} 11721p {hs} 11979p {hs} 12021p {-hs} 12179p {-hs}
+ 12221p {hs} 12379p {hs} 12421p {-hs} 12579p {-hs} 12621p {hs} 12679p {hs} 12721p {-hs}
+ 12779p {-hs} 12821p {hs} 12879p {hs} 12921p {-hs} 12979p {-hs} 13021p {hs} 13079p {hs}
+ 13121p {-hs} 13179p {-hs} 13221p {hs} 13879p {hs} 13921p {-hs} 14479p {-hs} 14521p {hs}
+ 14579p {hs} 14621p {-hs} 15079p {-hs} 15121p {hs} 15279p {hs} 15321p {-hs} 15679p {-hs}
+ 15721p {hs} 15779p {hs} 15821p {-hs} 15879p {-hs} 15921p {hs} 15979p {hs} 16021p {-hs}
+ 16279p {-hs} 16321p {hs} 16679p {hs} 16721p {-hs} 16879p {-hs} 16921p {hs} 16979p {hs}
+ 17021p {-hs} 17279p {-hs} 17321p {hs} 17379p {hs} 17421p {-hs} 17479p {-hs} 17521p {hs}
+ 17679p {hs} 17721p {-hs} 17879p {-hs} 17921p {hs}
+ )
vdn dcm sdn pwl(
+ 0p {hs} 1179p {hs} 1221p {-hs} 1779p {-hs} 1821p {hs} 1879p {hs} 1921p {-hs}
+ 2379p {-hs} 2421p {hs} 2579p {hs} 2621p {-hs} 2979p {-hs} 3021p {hs} 3079p {hs}
+ 3121p {-hs} 3179p {-hs} 3221p {hs} 3279p {hs} 3321p {-hs} 3579p {-hs} 3621p {hs}
+ 3979p {hs} 4021p {-hs} 4179p {-hs} 4221p {hs} 4279p {hs} 4321p {-hs} 4579p {-hs}
+ 4621p {hs} 4679p {hs} 4721p {-hs} 4779p {-hs} 4821p {hs} 4979p {hs} 5021p {-hs}
+ 5179p {-hs} 5221p {hs} 5479p {hs} 5521p {-hs} 5579p {-hs} 5621p {hs} 5679p {hs}
+ 5721p {-hs} 5779p {-hs} 5821p {hs} 5879p {hs} 5921p {-hs} 6079p {-hs} 6121p {hs}
+ 6579p {hs} 6621p {-hs} 6679p {-hs} 6721p {hs} 6779p {hs} 6821p {-hs} 7179p {-hs}
+ 7221p {hs} 7479p {hs} 7521p {-hs} 7779p {-hs} 7821p {hs} 7879p {hs} 7921p {-hs}
+ 8079p {-hs} 8121p {hs} 8179p {hs} 8221p {-hs} 8379p {-hs} 8421p {hs} 8579p {hs}
+ 8621p {-hs} 8679p {-hs} 8721p {hs} 8879p {hs} 8921p {-hs} 8979p {-hs} 9021p {hs}
+ 9079p {hs} 9121p {-hs} 9179p {-hs} 9221p {hs} 9379p {hs} 9421p {-hs} 9479p {-hs}
+ 9521p {hs} 9879p {hs} 9921p {-hs} 9979p {-hs} 10021p {hs} 10179p {hs} 10221p {-hs}
+ 10479p {-hs} 10521p {hs} 10679p {hs} 10721p {-hs} 10779p {-hs} 10821p {hs} 10879p {hs}
+ 10921p {-hs} 11079p {-hs} 11121p {hs} 11179p {hs} 11221p {-hs} 11279p {-hs} 11321p {hs}
+ 11579p {hs} 11621p {-hs} 11679p {-hs} 11721p {hs} 11979p {hs} 12021p {-hs} 12179p {-hs}
+ 12221p {hs} 12379p {hs} 12421p {-hs} 12579p {-hs} 12621p {hs} 12679p {hs} 12721p {-hs}
+ 12779p {-hs} 12821p {hs} 12879p {hs} 12921p {-hs} 12979p {-hs} 13021p {hs} 13079p {hs}
+ 13121p {-hs} 13179p {-hs} 13221p {hs} 13879p {hs} 13921p {-hs} 14479p {-hs} 14521p {hs}
+ 14579p {hs} 14621p {-hs} 15079p {-hs} 15121p {hs} 15279p {hs} 15321p {-hs} 15679p {-hs}
+ 15721p {hs} 15779p {hs} 15821p {-hs} 15879p {-hs} 15921p {hs} 15979p {hs} 16021p {-hs}
+ 16279p {-hs} 16321p {hs} 16679p {hs} 16721p {-hs} 16879p {-hs} 16921p {hs} 16979p {hs}
+ 17021p {-hs} 17279p {-hs} 17321p {hs} 17379p {hs} 17421p {-hs} 17479p {-hs} 17521p {hs}
+ 17679p {hs} 17721p {-hs} 17879p {-hs} 17921p {hs}
+ )
