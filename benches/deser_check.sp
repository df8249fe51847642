* Deserializer and divider check
.option num_threads=1
.csparam supply={vdd}

* supplies
Vsupply vdd 0 {vdd}
Vdivider_supply vdd_divider 0 {vdd}
Vground vss 0 0

* bench clocks, theta rising at 1 ns + k ns
Vtheta theta_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Rtheta theta_source theta 100
Vthetab thetab_source 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
Rthetab thetab_source thetab 100

* lane streams
* Each bit is driven only inside the window in which its slicer path holds it valid (data 750 ps to
* 1060 ps after its sampling edge, edge samples 700 ps to 1350 ps). Between windows the stream shows the
* complement of the old bit and then of the new one, so a capture outside the window gives a word error.
Veven_data even_data_source 0 pwl(
+ 0 0 1.725n 0 1.775n {vdd} 2.035n {vdd} 2.085n 0 2.380n 0 2.430n {vdd} 2.725n {vdd}
+ 2.775n 0 3.035n 0 3.085n {vdd} 3.380n {vdd} 3.430n 0 3.725n 0 3.775n {vdd} 4.035n {vdd}
+ 4.085n 0 4.380n 0 4.430n {vdd} 4.725n {vdd} 4.775n 0 5.035n 0 5.085n {vdd} 5.380n {vdd}
+ 5.430n 0 5.725n 0 5.775n {vdd} 6.035n {vdd} 6.085n 0 6.380n 0 6.430n {vdd} 6.725n {vdd}
+ 6.775n 0 7.035n 0 7.085n {vdd} 7.725n {vdd} 7.775n 0 8.035n 0 8.085n {vdd} 8.380n {vdd}
+ 8.430n 0 8.725n 0 8.775n {vdd} 9.035n {vdd} 9.085n 0 9.725n 0 9.775n {vdd} 10.035n {vdd}
+ 10.085n 0 10.725n 0 10.775n {vdd} 11.035n {vdd} 11.085n 0 11.725n 0 11.775n {vdd} 12.035n {vdd}
+ 12.085n 0 12.725n 0 12.775n {vdd} 13.035n {vdd} 13.085n 0 13.380n 0 13.430n {vdd} 13.725n {vdd}
+ 13.775n 0 14.035n 0 14.085n {vdd} 14.380n {vdd} 14.430n 0 14.725n 0 14.775n {vdd} 15.035n {vdd}
+ 15.085n 0 15.380n 0 15.430n {vdd} 15.725n {vdd} 15.775n 0 16.035n 0 16.085n {vdd} 16.725n {vdd}
+ 16.775n 0 17.035n 0 17.085n {vdd} 17.725n {vdd} 17.775n 0 18.035n 0 18.085n {vdd} 18.725n {vdd}
+ 18.775n 0 19.035n 0 19.085n {vdd} 19.380n {vdd} 19.430n 0 19.725n 0 19.775n {vdd} 20.035n {vdd}
+ 20.085n 0 20.725n 0 20.775n {vdd} 21.035n {vdd} 21.085n 0 21.725n 0 21.775n {vdd} 22.035n {vdd}
+ 22.085n 0 22.380n 0 22.430n {vdd} 22.725n {vdd} 22.775n 0 23.035n 0 23.085n {vdd} 23.725n {vdd}
+ 23.775n 0 24.035n 0 24.085n {vdd} 24.725n {vdd} 24.775n 0 25.035n 0 25.085n {vdd} 25.380n {vdd}
+ 25.430n 0 25.725n 0 25.775n {vdd} 26.035n {vdd} 26.085n 0 26.380n 0 26.430n {vdd} 26.725n {vdd}
+ 26.775n 0 27.035n 0 27.085n {vdd} 27.725n {vdd} 27.775n 0 28.035n 0 28.085n {vdd} 28.380n {vdd}
+ 28.430n 0 28.725n 0 28.775n {vdd} 29.035n {vdd} 29.085n 0 29.380n 0 29.430n {vdd} 29.725n {vdd}
+ 29.775n 0 30.035n 0 30.085n {vdd} 30.725n {vdd} 30.775n 0 31.035n 0 31.085n {vdd} 31.380n {vdd}
+ 31.430n 0 31.725n 0 31.775n {vdd} 32.035n {vdd} 32.085n 0 32.725n 0 32.775n {vdd} 33.035n {vdd}
+ 33.085n 0 33.380n 0 33.430n {vdd} 33.725n {vdd} 33.775n 0 34.035n 0 34.085n {vdd} 34.380n {vdd}
+ 34.430n 0 34.725n 0 34.775n {vdd} 35.035n {vdd} 35.085n 0 35.725n 0 35.775n {vdd} 36.035n {vdd}
+ 36.085n 0 36.380n 0 36.430n {vdd} 36.725n {vdd} 36.775n 0 37.035n 0 37.085n {vdd} 37.380n {vdd}
+ 37.430n 0 37.725n 0 37.775n {vdd} 38.035n {vdd} 38.085n 0 38.380n 0 38.430n {vdd} 38.725n {vdd}
+ 38.775n 0 39.035n 0 39.085n {vdd} 39.380n {vdd} 39.430n 0 39.725n 0 39.775n {vdd} 40.035n {vdd}
+ 40.085n 0 40.725n 0 40.775n {vdd} 41.035n {vdd} 41.085n 0 41.380n 0 41.430n {vdd} 41.725n {vdd}
+ 41.775n 0 42.035n 0 42.085n {vdd} 42.380n {vdd} 42.430n 0 42.725n 0 42.775n {vdd} 43.035n {vdd}
+ 43.085n 0 43.725n 0 43.775n {vdd} 44.035n {vdd} 44.085n 0 44.725n 0 44.775n {vdd} 45.035n {vdd}
+ 45.085n 0 45.725n 0 45.775n {vdd} 46.035n {vdd} 46.085n 0 46.380n 0 46.430n {vdd} 46.725n {vdd}
+ 46.775n 0 47.035n 0 47.085n {vdd} 47.380n {vdd} 47.430n 0 47.725n 0 47.775n {vdd} 48.035n {vdd}
+ 48.085n 0 48.725n 0 48.775n {vdd} 49.035n {vdd} 49.085n 0 49.380n 0 49.430n {vdd} 49.725n {vdd}
+ 49.775n 0 50.035n 0 50.085n {vdd} 50.725n {vdd} 50.775n 0 51.035n 0 51.085n {vdd} 51.725n {vdd}
+ 51.775n 0 52.035n 0 52.085n {vdd} 52.380n {vdd} 52.430n 0 52.725n 0 52.775n {vdd} 53.035n {vdd}
+ 53.085n 0 53.725n 0 53.775n {vdd} 54.035n {vdd} 54.085n 0 54.380n 0 54.430n {vdd} 54.725n {vdd}
+ 54.775n 0 55.035n 0 55.085n {vdd} 55.380n {vdd} 55.430n 0 55.725n 0 55.775n {vdd} 56.035n {vdd}
+ 56.085n 0 56.380n 0 56.430n {vdd} 56.725n {vdd} 56.775n 0 57.035n 0 57.085n {vdd} 57.725n {vdd}
+ 57.775n 0 58.035n 0 58.085n {vdd} 58.380n {vdd} 58.430n 0 58.725n 0 58.775n {vdd} 59.035n {vdd}
+ 59.085n 0 59.380n 0 59.430n {vdd} 59.725n {vdd} 59.775n 0 60.035n 0 60.085n {vdd} 60.380n {vdd}
+ 60.430n 0 60.725n 0 60.775n {vdd} 61.035n {vdd} 61.085n 0 61.725n 0 61.775n {vdd} 62.035n {vdd}
+ 62.085n 0 62.725n 0 62.775n {vdd} 63.035n {vdd} 63.085n 0 63.380n 0 63.430n {vdd} 63.725n {vdd}
+ 63.775n 0 64.035n 0 64.085n {vdd} 64.380n {vdd} 64.430n 0 64.725n 0 64.775n {vdd}
+ )
Reven_data even_data_source even_data 500
Ceven_data even_data 0 10f

Vodd_data odd_data_source 0 pwl(
+ 0 0 2.225n 0 2.275n {vdd} 2.535n {vdd} 2.585n 0 3.225n 0 3.275n {vdd} 3.535n {vdd}
+ 3.585n 0 3.880n 0 3.930n {vdd} 4.225n {vdd} 4.275n 0 4.535n 0 4.585n {vdd} 5.225n {vdd}
+ 5.275n 0 5.535n 0 5.585n {vdd} 5.880n {vdd} 5.930n 0 6.225n 0 6.275n {vdd} 6.535n {vdd}
+ 6.585n 0 7.225n 0 7.275n {vdd} 7.535n {vdd} 7.585n 0 7.880n 0 7.930n {vdd} 8.225n {vdd}
+ 8.275n 0 8.535n 0 8.585n {vdd} 9.225n {vdd} 9.275n 0 9.535n 0 9.585n {vdd} 9.880n {vdd}
+ 9.930n 0 10.225n 0 10.275n {vdd} 10.535n {vdd} 10.585n 0 10.880n 0 10.930n {vdd} 11.225n {vdd}
+ 11.275n 0 11.535n 0 11.585n {vdd} 11.880n {vdd} 11.930n 0 12.225n 0 12.275n {vdd} 12.535n {vdd}
+ 12.585n 0 12.880n 0 12.930n {vdd} 13.225n {vdd} 13.275n 0 13.535n 0 13.585n {vdd} 13.880n {vdd}
+ 13.930n 0 14.225n 0 14.275n {vdd} 14.535n {vdd} 14.585n 0 14.880n 0 14.930n {vdd} 15.225n {vdd}
+ 15.275n 0 15.535n 0 15.585n {vdd} 15.880n {vdd} 15.930n 0 16.225n 0 16.275n {vdd} 16.535n {vdd}
+ 16.585n 0 17.225n 0 17.275n {vdd} 17.535n {vdd} 17.585n 0 18.225n 0 18.275n {vdd} 18.535n {vdd}
+ 18.585n 0 19.225n 0 19.275n {vdd} 19.535n {vdd} 19.585n 0 20.225n 0 20.275n {vdd} 20.535n {vdd}
+ 20.585n 0 21.225n 0 21.275n {vdd} 21.535n {vdd} 21.585n 0 22.225n 0 22.275n {vdd} 22.535n {vdd}
+ 22.585n 0 22.880n 0 22.930n {vdd} 23.225n {vdd} 23.275n 0 23.535n 0 23.585n {vdd} 24.225n {vdd}
+ 24.275n 0 24.535n 0 24.585n {vdd} 25.225n {vdd} 25.275n 0 25.535n 0 25.585n {vdd} 26.225n {vdd}
+ 26.275n 0 26.535n 0 26.585n {vdd} 27.225n {vdd} 27.275n 0 27.535n 0 27.585n {vdd} 28.225n {vdd}
+ 28.275n 0 28.535n 0 28.585n {vdd} 28.880n {vdd} 28.930n 0 29.225n 0 29.275n {vdd} 29.535n {vdd}
+ 29.585n 0 29.880n 0 29.930n {vdd} 30.225n {vdd} 30.275n 0 30.535n 0 30.585n {vdd} 31.225n {vdd}
+ 31.275n 0 31.535n 0 31.585n {vdd} 32.225n {vdd} 32.275n 0 32.535n 0 32.585n {vdd} 33.225n {vdd}
+ 33.275n 0 33.535n 0 33.585n {vdd} 34.225n {vdd} 34.275n 0 34.535n 0 34.585n {vdd} 34.880n {vdd}
+ 34.930n 0 35.225n 0 35.275n {vdd} 35.535n {vdd} 35.585n 0 36.225n 0 36.275n {vdd} 36.535n {vdd}
+ 36.585n 0 36.880n 0 36.930n {vdd} 37.225n {vdd} 37.275n 0 37.535n 0 37.585n {vdd} 38.225n {vdd}
+ 38.275n 0 38.535n 0 38.585n {vdd} 39.225n {vdd} 39.275n 0 39.535n 0 39.585n {vdd} 40.225n {vdd}
+ 40.275n 0 40.535n 0 40.585n {vdd} 40.880n {vdd} 40.930n 0 41.225n 0 41.275n {vdd} 41.535n {vdd}
+ 41.585n 0 41.880n 0 41.930n {vdd} 42.225n {vdd} 42.275n 0 42.535n 0 42.585n {vdd} 42.880n {vdd}
+ 42.930n 0 43.225n 0 43.275n {vdd} 43.535n {vdd} 43.585n 0 43.880n 0 43.930n {vdd} 44.225n {vdd}
+ 44.275n 0 44.535n 0 44.585n {vdd} 45.225n {vdd} 45.275n 0 45.535n 0 45.585n {vdd} 46.225n {vdd}
+ 46.275n 0 46.535n 0 46.585n {vdd} 46.880n {vdd} 46.930n 0 47.225n 0 47.275n {vdd} 47.535n {vdd}
+ 47.585n 0 48.225n 0 48.275n {vdd} 48.535n {vdd} 48.585n 0 49.225n 0 49.275n {vdd} 49.535n {vdd}
+ 49.585n 0 50.225n 0 50.275n {vdd} 50.535n {vdd} 50.585n 0 50.880n 0 50.930n {vdd} 51.225n {vdd}
+ 51.275n 0 51.535n 0 51.585n {vdd} 52.225n {vdd} 52.275n 0 52.535n 0 52.585n {vdd} 52.880n {vdd}
+ 52.930n 0 53.225n 0 53.275n {vdd} 53.535n {vdd} 53.585n 0 53.880n 0 53.930n {vdd} 54.225n {vdd}
+ 54.275n 0 54.535n 0 54.585n {vdd} 55.225n {vdd} 55.275n 0 55.535n 0 55.585n {vdd} 56.225n {vdd}
+ 56.275n 0 56.535n 0 56.585n {vdd} 56.880n {vdd} 56.930n 0 57.225n 0 57.275n {vdd} 57.535n {vdd}
+ 57.585n 0 57.880n 0 57.930n {vdd} 58.225n {vdd} 58.275n 0 58.535n 0 58.585n {vdd} 58.880n {vdd}
+ 58.930n 0 59.225n 0 59.275n {vdd} 59.535n {vdd} 59.585n 0 60.225n 0 60.275n {vdd} 60.535n {vdd}
+ 60.585n 0 60.880n 0 60.930n {vdd} 61.225n {vdd} 61.275n 0 61.535n 0 61.585n {vdd} 62.225n {vdd}
+ 62.275n 0 62.535n 0 62.585n {vdd} 62.880n {vdd} 62.930n 0 63.225n 0 63.275n {vdd} 63.535n {vdd}
+ 63.585n 0 64.225n 0 64.275n {vdd} 64.535n {vdd} 64.585n 0 65.225n 0 65.275n {vdd}
+ )
Rodd_data odd_data_source odd_data 500
Codd_data odd_data 0 10f

Veven_edge even_edge_source 0 pwl(
+ 0 0 1.925n 0 1.975n {vdd} 2.575n {vdd} 2.625n 0 2.750n 0 2.800n {vdd} 2.925n {vdd}
+ 2.975n 0 3.575n 0 3.625n {vdd} 3.925n {vdd} 3.975n 0 4.575n 0 4.625n {vdd} 4.925n {vdd}
+ 4.975n 0 5.575n 0 5.625n {vdd} 5.925n {vdd} 5.975n 0 6.575n 0 6.625n {vdd} 6.750n {vdd}
+ 6.800n 0 6.925n 0 6.975n {vdd} 7.575n {vdd} 7.625n 0 7.925n 0 7.975n {vdd} 8.575n {vdd}
+ 8.625n 0 8.925n 0 8.975n {vdd} 9.575n {vdd} 9.625n 0 9.750n 0 9.800n {vdd} 9.925n {vdd}
+ 9.975n 0 10.575n 0 10.625n {vdd} 10.925n {vdd} 10.975n 0 11.575n 0 11.625n {vdd} 11.925n {vdd}
+ 11.975n 0 12.575n 0 12.625n {vdd} 12.750n {vdd} 12.800n 0 12.925n 0 12.975n {vdd} 13.575n {vdd}
+ 13.625n 0 13.750n 0 13.800n {vdd} 13.925n {vdd} 13.975n 0 14.575n 0 14.625n {vdd} 14.925n {vdd}
+ 14.975n 0 15.575n 0 15.625n {vdd} 15.750n {vdd} 15.800n 0 15.925n 0 15.975n {vdd} 16.575n {vdd}
+ 16.625n 0 16.750n 0 16.800n {vdd} 16.925n {vdd} 16.975n 0 17.575n 0 17.625n {vdd} 17.925n {vdd}
+ 17.975n 0 18.575n 0 18.625n {vdd} 18.750n {vdd} 18.800n 0 18.925n 0 18.975n {vdd} 19.575n {vdd}
+ 19.625n 0 19.925n 0 19.975n {vdd} 20.575n {vdd} 20.625n 0 20.750n 0 20.800n {vdd} 20.925n {vdd}
+ 20.975n 0 21.575n 0 21.625n {vdd} 21.750n {vdd} 21.800n 0 21.925n 0 21.975n {vdd} 22.575n {vdd}
+ 22.625n 0 22.925n 0 22.975n {vdd} 23.575n {vdd} 23.625n 0 23.750n 0 23.800n {vdd} 23.925n {vdd}
+ 23.975n 0 24.575n 0 24.625n {vdd} 24.750n {vdd} 24.800n 0 24.925n 0 24.975n {vdd} 25.575n {vdd}
+ 25.625n 0 25.750n 0 25.800n {vdd} 25.925n {vdd} 25.975n 0 26.575n 0 26.625n {vdd} 26.750n {vdd}
+ 26.800n 0 26.925n 0 26.975n {vdd} 27.575n {vdd} 27.625n 0 27.925n 0 27.975n {vdd} 28.575n {vdd}
+ 28.625n 0 28.750n 0 28.800n {vdd} 28.925n {vdd} 28.975n 0 29.575n 0 29.625n {vdd} 29.750n {vdd}
+ 29.800n 0 29.925n 0 29.975n {vdd} 30.575n {vdd} 30.625n 0 30.925n 0 30.975n {vdd} 31.575n {vdd}
+ 31.625n 0 31.925n 0 31.975n {vdd} 32.575n {vdd} 32.625n 0 32.925n 0 32.975n {vdd} 33.575n {vdd}
+ 33.625n 0 33.750n 0 33.800n {vdd} 33.925n {vdd} 33.975n 0 34.575n 0 34.625n {vdd} 34.750n {vdd}
+ 34.800n 0 34.925n 0 34.975n {vdd} 35.575n {vdd} 35.625n 0 35.925n 0 35.975n {vdd} 36.575n {vdd}
+ 36.625n 0 36.750n 0 36.800n {vdd} 36.925n {vdd} 36.975n 0 37.575n 0 37.625n {vdd} 37.925n {vdd}
+ 37.975n 0 38.575n 0 38.625n {vdd} 38.925n {vdd} 38.975n 0 39.575n 0 39.625n {vdd} 39.750n {vdd}
+ 39.800n 0 39.925n 0 39.975n {vdd} 40.575n {vdd} 40.625n 0 40.925n 0 40.975n {vdd} 41.575n {vdd}
+ 41.625n 0 41.750n 0 41.800n {vdd} 41.925n {vdd} 41.975n 0 42.575n 0 42.625n {vdd} 42.750n {vdd}
+ 42.800n 0 42.925n 0 42.975n {vdd} 43.575n {vdd} 43.625n 0 43.750n 0 43.800n {vdd} 43.925n {vdd}
+ 43.975n 0 44.575n 0 44.625n {vdd} 44.925n {vdd} 44.975n 0 45.575n 0 45.625n {vdd} 45.750n {vdd}
+ 45.800n 0 45.925n 0 45.975n {vdd} 46.575n {vdd} 46.625n 0 46.750n 0 46.800n {vdd} 46.925n {vdd}
+ 46.975n 0 47.575n 0 47.625n {vdd} 47.750n {vdd} 47.800n 0 47.925n 0 47.975n {vdd} 48.575n {vdd}
+ 48.625n 0 48.925n 0 48.975n {vdd} 49.575n {vdd} 49.625n 0 49.925n 0 49.975n {vdd} 50.575n {vdd}
+ 50.625n 0 50.750n 0 50.800n {vdd} 50.925n {vdd} 50.975n 0 51.575n 0 51.625n {vdd} 51.750n {vdd}
+ 51.800n 0 51.925n 0 51.975n {vdd} 52.575n {vdd} 52.625n 0 52.925n 0 52.975n {vdd} 53.575n {vdd}
+ 53.625n 0 53.925n 0 53.975n {vdd} 54.575n {vdd} 54.625n 0 54.750n 0 54.800n {vdd} 54.925n {vdd}
+ 54.975n 0 55.575n 0 55.625n {vdd} 55.925n {vdd} 55.975n 0 56.575n 0 56.625n {vdd} 56.750n {vdd}
+ 56.800n 0 56.925n 0 56.975n {vdd} 57.575n {vdd} 57.625n 0 57.925n 0 57.975n {vdd} 58.575n {vdd}
+ 58.625n 0 58.750n 0 58.800n {vdd} 58.925n {vdd} 58.975n 0 59.575n 0 59.625n {vdd} 59.925n {vdd}
+ 59.975n 0 60.575n 0 60.625n {vdd} 60.750n {vdd} 60.800n 0 60.925n 0 60.975n {vdd} 61.575n {vdd}
+ 61.625n 0 61.750n 0 61.800n {vdd} 61.925n {vdd} 61.975n 0 62.575n 0 62.625n {vdd} 62.750n {vdd}
+ 62.800n 0 62.925n 0 62.975n {vdd} 63.575n {vdd} 63.625n 0 63.750n 0 63.800n {vdd} 63.925n {vdd}
+ 63.975n 0 64.575n 0 64.625n {vdd} 64.750n {vdd} 64.800n 0 64.925n 0 64.975n {vdd}
+ )
Reven_edge even_edge_source even_edge 500
Ceven_edge even_edge 0 10f

Vodd_edge odd_edge_source 0 pwl(
+ 0 0 3.075n 0 3.125n {vdd} 3.250n {vdd} 3.300n 0 3.425n 0 3.475n {vdd} 4.075n {vdd}
+ 4.125n 0 4.425n 0 4.475n {vdd} 5.075n {vdd} 5.125n 0 5.425n 0 5.475n {vdd} 6.075n {vdd}
+ 6.125n 0 6.425n 0 6.475n {vdd} 7.075n {vdd} 7.125n 0 7.425n 0 7.475n {vdd} 8.075n {vdd}
+ 8.125n 0 8.425n 0 8.475n {vdd} 9.075n {vdd} 9.125n 0 9.425n 0 9.475n {vdd} 10.075n {vdd}
+ 10.125n 0 10.250n 0 10.300n {vdd} 10.425n {vdd} 10.475n 0 11.075n 0 11.125n {vdd} 11.425n {vdd}
+ 11.475n 0 12.075n 0 12.125n {vdd} 12.425n {vdd} 12.475n 0 13.075n 0 13.125n {vdd} 13.425n {vdd}
+ 13.475n 0 14.075n 0 14.125n {vdd} 14.425n {vdd} 14.475n 0 15.075n 0 15.125n {vdd} 15.425n {vdd}
+ 15.475n 0 16.075n 0 16.125n {vdd} 16.250n {vdd} 16.300n 0 16.425n 0 16.475n {vdd} 17.075n {vdd}
+ 17.125n 0 17.250n 0 17.300n {vdd} 17.425n {vdd} 17.475n 0 18.075n 0 18.125n {vdd} 18.425n {vdd}
+ 18.475n 0 19.075n 0 19.125n {vdd} 19.425n {vdd} 19.475n 0 20.075n 0 20.125n {vdd} 20.425n {vdd}
+ 20.475n 0 21.075n 0 21.125n {vdd} 21.425n {vdd} 21.475n 0 22.075n 0 22.125n {vdd} 22.250n {vdd}
+ 22.300n 0 22.425n 0 22.475n {vdd} 23.075n {vdd} 23.125n 0 23.425n 0 23.475n {vdd} 24.075n {vdd}
+ 24.125n 0 24.250n 0 24.300n {vdd} 24.425n {vdd} 24.475n 0 25.075n 0 25.125n {vdd} 25.425n {vdd}
+ 25.475n 0 26.075n 0 26.125n {vdd} 26.425n {vdd} 26.475n 0 27.075n 0 27.125n {vdd} 27.425n {vdd}
+ 27.475n 0 28.075n 0 28.125n {vdd} 28.250n {vdd} 28.300n 0 28.425n 0 28.475n {vdd} 29.075n {vdd}
+ 29.125n 0 29.250n 0 29.300n {vdd} 29.425n {vdd} 29.475n 0 30.075n 0 30.125n {vdd} 30.250n {vdd}
+ 30.300n 0 30.425n 0 30.475n {vdd} 31.075n {vdd} 31.125n 0 31.250n 0 31.300n {vdd} 31.425n {vdd}
+ 31.475n 0 32.075n 0 32.125n {vdd} 32.425n {vdd} 32.475n 0 33.075n 0 33.125n {vdd} 33.425n {vdd}
+ 33.475n 0 34.075n 0 34.125n {vdd} 34.250n {vdd} 34.300n 0 34.425n 0 34.475n {vdd} 35.075n {vdd}
+ 35.125n 0 35.425n 0 35.475n {vdd} 36.075n {vdd} 36.125n 0 36.425n 0 36.475n {vdd} 37.075n {vdd}
+ 37.125n 0 37.425n 0 37.475n {vdd} 38.075n {vdd} 38.125n 0 38.250n 0 38.300n {vdd} 38.425n {vdd}
+ 38.475n 0 39.075n 0 39.125n {vdd} 39.425n {vdd} 39.475n 0 40.075n 0 40.125n {vdd} 40.250n {vdd}
+ 40.300n 0 40.425n 0 40.475n {vdd} 41.075n {vdd} 41.125n 0 41.250n 0 41.300n {vdd} 41.425n {vdd}
+ 41.475n 0 42.075n 0 42.125n {vdd} 42.425n {vdd} 42.475n 0 43.075n 0 43.125n {vdd} 43.425n {vdd}
+ 43.475n 0 44.075n 0 44.125n {vdd} 44.250n {vdd} 44.300n 0 44.425n 0 44.475n {vdd} 45.075n {vdd}
+ 45.125n 0 45.250n 0 45.300n {vdd} 45.425n {vdd} 45.475n 0 46.075n 0 46.125n {vdd} 46.250n {vdd}
+ 46.300n 0 46.425n 0 46.475n {vdd} 47.075n {vdd} 47.125n 0 47.425n 0 47.475n {vdd} 48.075n {vdd}
+ 48.125n 0 48.250n 0 48.300n {vdd} 48.425n {vdd} 48.475n 0 49.075n 0 49.125n {vdd} 49.425n {vdd}
+ 49.475n 0 50.075n 0 50.125n {vdd} 50.250n {vdd} 50.300n 0 50.425n 0 50.475n {vdd} 51.075n {vdd}
+ 51.125n 0 51.425n 0 51.475n {vdd} 52.075n {vdd} 52.125n 0 52.425n 0 52.475n {vdd} 53.075n {vdd}
+ 53.125n 0 53.250n 0 53.300n {vdd} 53.425n {vdd} 53.475n 0 54.075n 0 54.125n {vdd} 54.250n {vdd}
+ 54.300n 0 54.425n 0 54.475n {vdd} 55.075n {vdd} 55.125n 0 55.250n 0 55.300n {vdd} 55.425n {vdd}
+ 55.475n 0 56.075n 0 56.125n {vdd} 56.250n {vdd} 56.300n 0 56.425n 0 56.475n {vdd} 57.075n {vdd}
+ 57.125n 0 57.250n 0 57.300n {vdd} 57.425n {vdd} 57.475n 0 58.075n 0 58.125n {vdd} 58.425n {vdd}
+ 58.475n 0 59.075n 0 59.125n {vdd} 59.250n {vdd} 59.300n 0 59.425n 0 59.475n {vdd} 60.075n {vdd}
+ 60.125n 0 60.425n 0 60.475n {vdd} 61.075n {vdd} 61.125n 0 61.425n 0 61.475n {vdd} 62.075n {vdd}
+ 62.125n 0 62.425n 0 62.475n {vdd} 63.075n {vdd} 63.125n 0 63.425n 0 63.475n {vdd} 64.075n {vdd}
+ 64.125n 0 64.250n 0 64.300n {vdd} 64.425n {vdd} 64.475n 0 65.075n 0 65.125n {vdd} 65.250n {vdd}
+ 65.300n 0 65.425n 0 65.475n {vdd}
+ )
Rodd_edge odd_edge_source odd_edge 500
Codd_edge odd_edge 0 10f

* blocks
* the deserializer's clock pins behind their own meters, for the charge that each edge draws
Vtheta_pin theta theta_pin 0
Vthetab_pin thetab thetab_pin 0
Xdeserializer even_data odd_data even_edge odd_edge theta_pin thetab_pin word_clock
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0
+ vdd vss deserializer
Xdivider thetab word_clock vdd_divider vss divider

* logic loads
Cload_data9 data9 0 5f
Cload_data8 data8 0 5f
Cload_data7 data7 0 5f
Cload_data6 data6 0 5f
Cload_data5 data5 0 5f
Cload_data4 data4 0 5f
Cload_data3 data3 0 5f
Cload_data2 data2 0 5f
Cload_data1 data1 0 5f
Cload_data0 data0 0 5f
Cload_edge9 edge9 0 5f
Cload_edge8 edge8 0 5f
Cload_edge7 edge7 0 5f
Cload_edge6 edge6 0 5f
Cload_edge5 edge5 0 5f
Cload_edge4 edge4 0 5f
Cload_edge3 edge3 0 5f
Cload_edge2 edge2 0 5f
Cload_edge1 edge1 0 5f
Cload_edge0 edge0 0 5f
Cload_word_clock word_clock 0 5f

.control
set num_threads=1

* bits sent, bit k sampled at theta edge k (odd data 500 ps, even edge 250 ps, odd edge 750 ps later)
compose even_bits values 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
compose odd_bits values 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1
compose even_edges values 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1
compose odd_edges values 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1

* run on a 5 ps grid
echo "deser_check: transient to 42n"
tran 5p 42n 0 10p

* clock pin charge over one edge of each direction, as a capacitor to the full swing
meas tran theta_rise_charge integ i(vtheta_pin) from=20.95n to=21.45n
meas tran theta_fall_charge integ i(vtheta_pin) from=21.45n to=21.95n
meas tran thetab_fall_charge integ i(vthetab_pin) from=20.95n to=21.45n
meas tran thetab_rise_charge integ i(vthetab_pin) from=21.45n to=21.95n
let theta_pin_ff = 1e15 * (theta_rise_charge - theta_fall_charge) / (2 * supply)
let thetab_pin_ff = 1e15 * (thetab_rise_charge - thetab_fall_charge) / (2 * supply)
echo "theta_pin_ff = $&theta_pin_ff"
echo "thetab_pin_ff = $&thetab_pin_ff"
linearize
let half = supply / 2
let step = 5p
let first_edge = 1n
let word = v(word_clock)
let last = length(time) - 1

* words
* The word loaded at a word_clock rise holds the captures of the five theta edges k-4 to k before the
* thetab edge (theta edge k plus 500 ps) that starts the rise. It is read 2.5 ns after the rise.
let word_errors = 0
let words_checked = 0
let bad_loads = 0
let last_load = -10
let delay_ps = 0
let k = 8
while k le 38
  let before = floor((first_edge + k * 1n + 500p) / step + 0.5)
  let after = floor((first_edge + k * 1n + 1450p) / step + 0.5)
  if word[before] lt half and word[after] gt half
    let index = before
    while word[index] lt half
      let index = index + 1
    end
    let delay_ps = (time[index] - first_edge - k * 1n - 500p) / 1p
    let read = index + floor(2.5n / step + 0.5)
    if read le last
      if last_load ge 0 and k - last_load ne 5
        let bad_loads = bad_loads + 1
      end
      let last_load = k
      let errors = 0
      let j = 0
      while j lt 5
        let m = k - 4 + j
        let n = 2 * j
        let errors = errors + abs((v(data$&n)[read] gt half) - odd_bits[m - 2])
        let errors = errors + abs((v(edge$&n)[read] gt half) - odd_edges[m - 2])
        let n = 2 * j + 1
        let errors = errors + abs((v(data$&n)[read] gt half) - even_bits[m - 1])
        let errors = errors + abs((v(edge$&n)[read] gt half) - even_edges[m - 1])
        let j = j + 1
      end
      let word_errors = word_errors + errors
      let words_checked = words_checked + 1
      let oldest = k - 4
      echo "theta edges $&oldest to $&k: word_clock $&delay_ps ps after thetab, $&errors bit errors"
    end
  end
  let k = k + 1
end

* a run with too few words is a failure
if words_checked lt 4
  echo "only $&words_checked words checked"
  let word_errors = word_errors + 1000
end
let word_errors = word_errors + 1000 * bad_loads

* power over four words
let from = floor(20n / step + 0.5)
let to = floor(40n / step + 0.5) - 1
let deserializer_current = i(vsupply)
let divider_current = i(vdivider_supply)
let deserializer_mw = -1000 * supply * mean(deserializer_current[from, to])
let divider_mw = -1000 * supply * mean(divider_current[from, to])
let power_mw = deserializer_mw + divider_mw

echo "words_checked = $&words_checked"
echo "word_errors = $&word_errors"
echo "word_clock_delay_ps = $&delay_ps"
echo "deserializer_mw = $&deserializer_mw"
echo "divider_mw = $&divider_mw"
echo "power_mw = $&power_mw"
.endc

.end
