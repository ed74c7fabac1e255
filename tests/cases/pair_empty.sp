* extraction that wrote no df_pair
